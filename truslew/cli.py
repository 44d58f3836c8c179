"""The truslew command."""

import sys

COMMANDS = {
    "equations": "truslew.equations",
    "netlist": "truslew.render",
    "layout": "truslew.layout.cells",
    "tables-check": "truslew.pointcheck",
    "predict": "truslew.predict",
    "predict-check": "truslew.crosscheck",
    "bench-check": "truslew.benchcheck",
    "size": "truslew.sizer",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        names = ", ".join(COMMANDS)
        print(f"usage: truslew {{{names}}} [options]", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
