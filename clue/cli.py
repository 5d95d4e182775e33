"""The clue command."""

import argparse
import sys

from clue.design import DesignError


def netlist(args):
    from clue.netlist import jinja_ota

    path = jinja_ota.write(args.design, args.out)
    print(f"clue netlist: wrote {path}")


def layout(args):
    from clue.layout import ota

    script, declaration = ota.write(args.design, args.out, args.declared)
    print(f"clue layout: wrote {script} and {declaration}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clue", description="Size, netlist and lay out analog cells on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the OTA netlist from its design file")
    command.add_argument("--design", default="design/ota.toml")
    command.add_argument("--out", default="build/ota/ota.spice")
    command.set_defaults(run=netlist)

    command = commands.add_parser("layout", help="write the OTA layout script for batch Magic")
    command.add_argument("--design", default="design/ota.toml")
    command.add_argument("--out", default="build/ota/ota.tcl")
    command.add_argument("--declared", default="build/ota/ota.layout.json")
    command.set_defaults(run=layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except DesignError as error:
        print(f"clue {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
