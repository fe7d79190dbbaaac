# ---------------------------------------------------------------------------
# __main__.py  command line run as the testbench post-script
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

from . import benches
from .waves import MeasureError


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="data directory (default $SIGNOFF_DIR)")

    top = argparse.ArgumentParser(prog="python3 -m measure")
    commands = top.add_subparsers(dest="bench", required=True)

    osc = commands.add_parser("osc", parents=[common])
    osc.add_argument("--t-start", type=float, default=10e-6,
                     help="end of the supply ramp in s")
    osc.add_argument("--vmid", type=float, default=1.65,
                     help="mid-supply reference of node a in V")

    tune = commands.add_parser("tune", parents=[common])
    tune.add_argument("--t-start", type=float, default=10e-6,
                      help="end of the supply ramp in s")

    commands.add_parser("drift", parents=[common])
    commands.add_parser("taillimit", parents=[common])

    agc = commands.add_parser("agc", parents=[common])
    agc.add_argument("--t-step", type=float, required=True,
                     help="time of the reference step in s")

    recovery = commands.add_parser("recovery", parents=[common])
    recovery.add_argument("--events", default="recovery_events.dat",
                          help="file of disturbance names and times in s, "
                               "in the data directory")
    return top


def figures(args):
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no data directory, set SIGNOFF_DIR or give --dir")
    if args.bench == "osc":
        results = benches.osc(directory, args.t_start, args.vmid)
    elif args.bench == "tune":
        results = benches.tune(directory, args.t_start)
    elif args.bench == "agc":
        results = benches.agc(directory, args.t_step)
    elif args.bench == "recovery":
        results = benches.recovery(directory, args.events)
    else:
        results = getattr(benches, args.bench)(directory)

    for name, value in results:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return results


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        results = figures(args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
