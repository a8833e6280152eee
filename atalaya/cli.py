# atalaya command line

import argparse
import re
import shlex
import sys
import time

from .design import DesignError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}


def spice_number(text):
    """A number with an optional SPICE suffix, such as 1p or 2.5m."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*",
                         text, re.IGNORECASE)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def say(command):
    return lambda line: print(f"atalaya {command}: {line}", flush=True)


def fail(command, error, written="nothing written"):
    print(f"atalaya {command}: error: {error}", file=sys.stderr)
    if written:
        print(f"atalaya {command}: {written}", file=sys.stderr)
    return 1


def emit(arguments):
    from .emit import EmitError, emit as emit_design

    try:
        written = emit_design(arguments.design, arguments.root, report=say("emit"))
    except (DesignError, EmitError) as error:
        return fail("emit", error)
    print(f"atalaya emit: {len(written)} files for {arguments.design}")
    return 0


def lut(arguments):
    from . import kit, lut as tables

    started = time.monotonic()
    try:
        locked = kit.locked_corners(arguments.design, arguments.root)
        corners = kit.select(locked, arguments.corners)
        devices = [device.strip() for device in arguments.device.split(",") if device.strip()]
        if not devices:
            raise tables.LutError("no device named")
        say("lut")(f"{', '.join(devices)} at {', '.join(corner.name for corner in corners)}")
        tables.run(devices, corners, arguments.root, report=say("lut"))
        if arguments.plot:
            tables.plot(devices, corners, arguments.root, report=say("lut"))
    except (kit.KitError, tables.LutError) as error:
        return fail("lut", error, "no table replaced by a failed run")
    say("lut")(f"done in {time.monotonic() - started:.1f} s")
    return 0


def size_ota(arguments):
    from . import kit, mos, ota

    command = "atalaya size ota " + " ".join(shlex.quote(word) for word in request_words(arguments.words))
    request = ota.Request(arguments.dc_gain, arguments.pm, arguments.load, arguments.gm)
    report = say("size ota")
    started = time.monotonic()
    try:
        chosen = ota.run_size(arguments.design, arguments.root, request, command, report)
    except (ota.SizingError, mos.TableError, kit.KitError, DesignError) as error:
        return fail("size ota", error)
    choice = chosen.choice
    report(f"input gm/ID {choice['input_gm_id']:g}, loads L = {choice['load_l']:g} um, "
           f"NMOS cascodes L = {choice['ncas_l']:g} um, PMOS cascodes L = {choice['pcas_l']:g} um")
    print(ota.prediction_table(chosen))
    report(f"wrote designs/{arguments.design}/design.toml and predictions.json in "
           f"{time.monotonic() - started:.1f} s")
    return 0


def request_words(words):
    """The words of a request, without --design and --root, which only say where it runs."""
    kept = []
    skip = False
    for word in words:
        if skip:
            skip = False
            continue
        if word in ("--design", "--root"):
            skip = True
            continue
        if word.startswith(("--design=", "--root=")):
            continue
        kept.append(word)
    return kept


def size_npath(arguments):
    from . import kit, mos, npath

    command = "atalaya size npath " + " ".join(shlex.quote(word) for word in request_words(arguments.words))
    request = npath.Request(arguments.fclk, arguments.gain, arguments.bw)
    report = say("size npath")
    started = time.monotonic()
    try:
        _, predictions, schematic = npath.run_size(arguments.design, arguments.root, request,
                                                   command, report)
    except (npath.NpathError, mos.TableError, kit.KitError, DesignError) as error:
        return fail("size npath", error)
    print(npath.prediction_table(predictions))
    print("schematic view")
    print(npath.prediction_table(schematic))
    report(f"wrote designs/{arguments.design}/design.toml and predictions.json in "
           f"{time.monotonic() - started:.1f} s")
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

    # lut
    lut_parser = commands.add_parser("lut", help="sweep devices in ngspice and write gm/ID tables")
    lut_parser.add_argument("--device", required=True,
                            help="kit device, or a comma list (nfet_01v8_lvt,pfet_01v8_lvt)")
    lut_parser.add_argument("--corners", required=True,
                            help="comma list of locked corners or processes (ss means ss_hot)")
    lut_parser.add_argument("--design", default="npath300",
                            help="design whose locked corners apply (default: npath300)")
    lut_parser.add_argument("--plot", action="store_true", help="write gm/ID, gm/gds and fT PNGs")
    lut_parser.add_argument("--root", default=".", help="project root (default: .)")
    lut_parser.set_defaults(run=lut)

    # size
    size_parser = commands.add_parser("size", help="size a block from the tables")
    blocks = size_parser.add_subparsers(dest="block", required=True, metavar="BLOCK")
    ota_parser = blocks.add_parser("ota", help="telescopic OTA, CMFB and local bias")
    ota_parser.add_argument("--dc-gain", type=float, required=True, help="DC gain in dB")
    ota_parser.add_argument("--pm", type=float, required=True, help="phase margin in degrees")
    ota_parser.add_argument("--load", type=spice_number, required=True,
                            help="load on each output (1p)")
    ota_parser.add_argument("--gm", type=spice_number, default=2.5e-3,
                            help="pair transconductance at every corner (default 2.5m)")
    ota_parser.add_argument("--design", default="npath300", help="folder name under designs/")
    ota_parser.add_argument("--root", default=".", help="project root (default: .)")
    ota_parser.set_defaults(run=size_ota)
    npath_parser = blocks.add_parser("npath", help="switches, weights, RF, CF and second pole")
    npath_parser.add_argument("--fclk", type=spice_number, required=True, help="clock (300e6)")
    npath_parser.add_argument("--gain", type=float, required=True, help="passband gain in dB")
    npath_parser.add_argument("--bw", type=spice_number, required=True, help="-3 dB bandwidth (8e6)")
    npath_parser.add_argument("--design", default="npath300", help="folder name under designs/")
    npath_parser.add_argument("--root", default=".", help="project root (default: .)")
    npath_parser.set_defaults(run=size_npath)

    # commands still to come
    check_parser = commands.add_parser("check", help="not built yet", add_help=False)
    check_parser.set_defaults(run=not_built)
    return main_parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    main_parser = parser()
    arguments, unknown = main_parser.parse_known_args(argv)

    # commands still to come take any arguments, and refuse to run
    if unknown and arguments.run is not not_built:
        main_parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    arguments.words = argv[2:] if arguments.command == "size" else argv[1:]
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
