# atalaya command line

import argparse
import sys

from .design import DesignError


def emit(arguments):
    from .emit import EmitError, emit as emit_design

    try:
        written = emit_design(arguments.design, arguments.root,
                              report=lambda line: print(f"atalaya emit: {line}", flush=True))
    except (DesignError, EmitError) as error:
        print(f"atalaya emit: error: {error}", file=sys.stderr)
        print("atalaya emit: nothing written", file=sys.stderr)
        return 1
    print(f"atalaya emit: {len(written)} files for {arguments.design}")
    return 0


def not_built(arguments):
    print(f"atalaya {arguments.command}: not built yet", file=sys.stderr)
    return 2


def parser():
    main_parser = argparse.ArgumentParser(
        prog="atalaya", description="gm/ID sizing and views of N-path filters on sky130")
    commands = main_parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # emit
    emit_parser = commands.add_parser(
        "emit", help="write schematics, symbols, testbenches and Magic scripts of a design")
    emit_parser.add_argument("--design", required=True, help="folder name under designs/")
    emit_parser.add_argument("--root", default=".", help="project root (default: .)")
    emit_parser.set_defaults(run=emit)

    # commands still to come
    for name in ("lut", "size", "check"):
        stub = commands.add_parser(name, help="not built yet", add_help=False)
        stub.set_defaults(run=not_built)
    return main_parser


def main(argv=None):
    main_parser = parser()
    arguments, unknown = main_parser.parse_known_args(argv)

    # commands still to come take any arguments, and refuse to run
    if unknown and arguments.run is not not_built:
        main_parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
