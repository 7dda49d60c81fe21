# ---------------------------------------------------------------------------
# __main__.py    command line of the decoder
# ---------------------------------------------------------------------------

import argparse
import re
import sys

from .decode import DecodeError, decode_count, decode_stream, mu_from_temperature, read_stream
from .trim import DEFAULT_MODES, Modes, one_point, read_trims, select, store_trim, two_point


def reading(source):
    """Fitted temperature of a trim point, from COUNT/CLOCKS or a bitstream file."""
    match = re.fullmatch(r"(\d+)/(\d+)", source)
    if match:
        return decode_count(int(match[1]), int(match[2]))["temperature_c"]
    return decode_stream(read_stream(source))["temperature_c"]


def make_trim(options):
    if options.stream or options.count is not None or options.trim or options.offset or options.expect is not None:
        raise DecodeError("--write-trim takes only --point and --modes")
    points = options.point or []
    if len(points) not in (1, 2):
        raise DecodeError("a trim takes one or two --point C SOURCE")
    try:
        temperatures = [float(temperature) for temperature, _ in points]
    except ValueError:
        raise DecodeError("a --point begins with its test temperature in C") from None
    readings = [reading(source) for _, source in points]
    if len(points) == 1:
        trim = one_point(readings[0], temperatures[0], options.modes)
    else:
        trim = two_point(readings[0], temperatures[0], readings[1], temperatures[1], options.modes)
    store_trim(options.write_trim, trim)
    print(f"modes       = {trim.modes}")
    for temperature, value in zip(temperatures, readings):
        print(f"reading     = {value:.4f} C at {temperature:g} C")
    print(f"gain        = {trim.gain:.6f}")
    print(f"trim file   = {options.write_trim}")


def decode(options, parser):
    if options.point:
        raise DecodeError("--point makes a trim, with --write-trim")
    if options.trim and options.offset:
        raise DecodeError("give either --offset or --trim")
    if options.count is not None:
        bits = None
    elif options.stream:
        bits = read_stream(options.stream)
    else:
        parser.error("give a bitstream file or --count")

    trim = select(read_trims(options.trim), options.modes) if options.trim else None
    if bits is None:
        result = decode_count(options.count, options.clocks, options.offset)
    else:
        result = decode_stream(bits, options.offset)
    print(f"count       = {result['count']} of {result['clocks']}")
    print(f"mu          = {result['mu']:.6f}")
    print(f"temperature = {result['temperature_c']:.2f} C")
    if trim:
        print(f"modes       = {trim.modes}")
        print(f"trimmed     = {trim.temperature(result['temperature_c']):.2f} C")
    if options.expect is not None:
        fitted = trim.fitted(options.expect) if trim else options.expect + options.offset
        expected = mu_from_temperature(fitted) * result["clocks"]
        print(f"expected    = {expected:.2f} of {result['clocks']} at {options.expect:g} C")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wetherm", description="Decode a wetherm conversion.")
    parser.add_argument("stream", nargs="?", help="bitstream file")
    parser.add_argument("--count", type=int, help="count of ones, instead of a file")
    parser.add_argument("--clocks", type=int, default=4096, help="clocks of the conversion (with --count)")
    parser.add_argument("--offset", type=float, default=0.0, help="trim offset in C, from a 25 C reading")
    parser.add_argument("--expect", type=float, metavar="C", help="also print the count the fit gives at this temperature")
    parser.add_argument("--trim", metavar="FILE", help="trim file, whose trim for the code's modes is applied")
    parser.add_argument("--modes", default=str(DEFAULT_MODES),
                        help=f"modes of the code or of the trim readings (default {DEFAULT_MODES})")
    parser.add_argument("--write-trim", metavar="FILE",
                        help="make a trim from one or two --point and store it in FILE under its modes")
    parser.add_argument("--point", nargs=2, action="append", metavar=("C", "SOURCE"),
                        help="a trim reading: test temperature and COUNT/CLOCKS or a bitstream file")
    options = parser.parse_args(arguments)
    try:
        options.modes = Modes.parse(options.modes)
        if options.write_trim:
            make_trim(options)
        else:
            decode(options, parser)
    except DecodeError as error:
        print(f"wetherm: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
