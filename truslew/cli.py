"""The truslew command."""

import importlib
import sys

# command: module and the function that takes its arguments
COMMANDS = {
    "equations": ("truslew.equations", "main"),
    "netlist": ("truslew.render", "main"),
    "layout": ("truslew.layout.__main__", "main"),
    "tables-check": ("truslew.pointcheck", "main"),
    "predict": ("truslew.report", "main"),
    "predict-check": ("truslew.compare", "predict_check"),
    "bench-check": ("truslew.compare", "bench_check"),
    "size": ("truslew.sizer", "main"),
    "parasitics": ("truslew.parasitics", "main"),
    "crossings": ("truslew.crossings", "main"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        names = ", ".join(COMMANDS)
        print(f"usage: truslew {{{names}}} [options]", file=sys.stderr)
        return 2
    module, function = COMMANDS[argv[0]]
    return getattr(importlib.import_module(module), function)(argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
