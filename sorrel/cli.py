# ======================================================================
# cli.py  the sorrel command
# ======================================================================
import argparse
import importlib
import sys

from sorrel.errors import SorrelError

# one module a subcommand, each with register(subparsers)
COMMANDS = ["contacts", "ring", "netlist", "layout", "lvs", "char", "libdiff", "verilog", "tau", "offsets",
            "access"]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SorrelError(message)


def build_parser():
    parser = Parser(prog="sorrel", description="sorrel-sync cell library tools")
    sub = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    for name in COMMANDS:
        importlib.import_module(f"sorrel.{name}").register(sub)
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        return args.func(args) or 0
    except SorrelError as error:
        print(f"sorrel: error: {error}", file=sys.stderr)
        return 1
