import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rx_tile.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def corners(names=None, limits=LIMITS):
    """Corners of the specification's limits file, in its order, or the ones named."""
    path = Path(limits)
    if not path.is_file():
        raise RuntimeError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuntimeError(f"limits file {path} can't be read: {error}") from None
    known = []
    for entry in data.get("corner", []):
        known.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typical"), entry.get("cap", "typical")))
    if not known:
        raise RuntimeError(f"limits file {path} has no corners")
    if names is None:
        return known
    by_name = {corner.name: corner for corner in known}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise ValueError(f"corner {', '.join(unknown)} is not in the specification ({', '.join(by_name)})")
    return [by_name[name] for name in names]
