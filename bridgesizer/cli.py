"""bridgesizer command line"""

import argparse
import sys

from bridgesizer.errors import BridgeError


def _fit(args):
    from bridgesizer import fit
    return fit.main(args)


def _size(args):
    from bridgesizer import size
    return size.main(args)


def _sweep(args):
    from bridgesizer import sweep
    return sweep.main(args)


def _build(args):
    from bridgesizer import build
    return build.main(args)


def _paper(args):
    from bridgesizer import paper
    return paper.main(args)


def _compare(args):
    from bridgesizer import compare
    return compare.main(args)


def parser():
    top = argparse.ArgumentParser(prog="bridgesizer", description=__doc__)
    verbs = top.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("fit", help="fit device constants to ngspice sweeps of the kit's models")
    verb.add_argument("kit")
    verb.add_argument("--out", help="table to write (default data/KIT/device_fit.csv)")
    verb.add_argument("--jobs", type=int, default=0, help="worker pool size (default nproc)")
    verb.add_argument("--check", action="store_true",
                      help="re-simulate one point per device against the committed table")
    verb.set_defaults(run=_fit)

    verb = verbs.add_parser("size", help="size the stage from a design file")
    verb.add_argument("design")
    verb.add_argument("--fit", help="device table (default data/KIT/device_fit.csv)")
    verb.add_argument("--out", help="sizing to write (default data/KIT/sizing.json)")
    verb.set_defaults(run=_size)

    verb = verbs.add_parser("sweep", help="switch width against predicted efficiency and path resistance")
    verb.add_argument("design")
    verb.add_argument("--fit", help="device table (default data/KIT/device_fit.csv)")
    verb.add_argument("--out", help="table to write (default build/KIT/sweep.csv)")
    verb.set_defaults(run=_sweep)

    verb = verbs.add_parser("build", help="write schematics, netlists, benches and layout")
    verb.add_argument("design")
    verb.add_argument("--sizing", help="sizing to build from (default data/KIT/sizing.json)")
    verb.add_argument("--out", default="build", help="build folder (default build)")
    verb.add_argument("--only", choices=["schematic", "layout", "benches"], action="append",
                      help="build only these views")
    verb.set_defaults(run=_build)

    verb = verbs.add_parser("paper", help="recompute the hearing-aid paper's worked example")
    verb.set_defaults(run=_paper)

    verb = verbs.add_parser("compare", help="print predicted against simulated figures")
    verb.add_argument("design")
    verb.add_argument("--report", default=None, help="signoff report.json to read")
    verb.add_argument("--sizing", default=None, help="sizing with the predictions (default data/KIT/sizing.json)")
    verb.add_argument("--wiring", default=None,
                      help="wiring ledger of switch_leg (default data/KIT/switch_leg_wiring.json)")
    verb.set_defaults(run=_compare)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except BridgeError as error:
        print(f"bridgesizer: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
