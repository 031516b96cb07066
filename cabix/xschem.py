import os
import shutil
import subprocess
from pathlib import Path

from cabix.pdk import sky130

# lvs_netlist takes each symbol's lvs_format and writes the top level as a .subckt of its pins.
# The undo buffer in memory keeps xschem from exiting without a netlist when many runs share one
# HOME, and a HOME of our own keeps a user's ~/.xschem out of the netlist.
SETTINGS = "set undo_type memory; set spiceprefix 1"
LVS_SETTINGS = "; set lvs_netlist 1; set top_is_subckt 1"


def rcfile():
    path = sky130.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise FileNotFoundError(f"the kit's xschemrc is not at {path}")
    return path


def command(schematic, netlist, lvs=True):
    return ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile()),
            "--tcl", SETTINGS + (LVS_SETTINGS if lvs else ""),
            "-o", str(Path(netlist).parent), "-N", Path(netlist).name, str(schematic)]


def netlist(schematic, folder, lvs=True, timeout=60):
    """Netlist one schematic with xschem in batch and return the netlist's text."""
    if not shutil.which("xschem"):
        raise RuntimeError("xschem is not on PATH")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise FileNotFoundError(f"no schematic {schematic}")
    folder = Path(folder).resolve()
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    target = folder / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)

    run = subprocess.run(command(schematic, target, lvs), cwd=schematic.parent,
                         env={**os.environ, "HOME": str(home)},
                         capture_output=True, text=True, timeout=timeout)
    said = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        raise RuntimeError(f"xschem exited {run.returncode} on {schematic.name}: {said or 'no message'}")
    if not target.is_file():
        raise RuntimeError(f"xschem wrote no netlist for {schematic.name}: {said or 'no message'}")

    text = target.read_text()
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise RuntimeError(f"xschem found no symbol for {schematic.name}: {'; '.join(missing)}")
    return text


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m cabix.xschem", description="netlist a schematic for LVS")
    parser.add_argument("schematic")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    netlist(args.schematic, args.folder)
    print(Path(args.folder) / f"{Path(args.schematic).stem}.spice")


if __name__ == "__main__":
    main()
