import importlib
import sys

from cabix.size import STAGES, common

HELP = {
    "rcv1": "RCV-1 by Algorithm 1: PMOS pair with xhigh_po loads, at every corner",
    "rcv2": "RCV-2 by Algorithm 2: native pair with a PMOS mirror load, at every corner",
    "pass": "LDO pass device by Algorithm 3: native follower Ron, then the droop step",
}


def module(stage):
    return importlib.import_module(f"cabix.size.{'pass_device' if stage == 'pass' else stage}")


def add_arguments(parser):
    stages = parser.add_subparsers(dest="stage", required=True)
    for stage in STAGES:
        sub = stages.add_parser(stage, help=HELP[stage])
        module(stage).add_arguments(sub)
        common.add_common(sub)


def run(args, argv):
    try:
        common.use_netlist(args.netlist)
        return module(args.stage).run(args, argv)
    except common.NoDesignPoint as error:
        print(f"cabix size {args.stage}: {error}", file=sys.stderr)
        return 1
    except (ValueError, RuntimeError) as error:
        print(f"cabix size {args.stage}: {error}", file=sys.stderr)
        return 1
