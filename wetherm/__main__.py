# ---------------------------------------------------------------------------
# __main__.py    command line of the decoder
# ---------------------------------------------------------------------------

import argparse
import sys

from .decode import DecodeError, decode_count, decode_stream, mu_from_temperature, read_stream


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wetherm", description="Decode a wetherm conversion.")
    parser.add_argument("stream", nargs="?", help="bitstream file")
    parser.add_argument("--count", type=int, help="count of ones, instead of a file")
    parser.add_argument("--clocks", type=int, default=4096, help="clocks of the conversion (with --count)")
    parser.add_argument("--offset", type=float, default=0.0, help="trim offset in C, from a 25 C reading")
    parser.add_argument("--expect", type=float, metavar="C", help="also print the count the fit gives at this temperature")
    options = parser.parse_args(arguments)
    try:
        if options.count is not None:
            result = decode_count(options.count, options.clocks, options.offset)
        elif options.stream:
            result = decode_stream(read_stream(options.stream), options.offset)
        else:
            parser.error("give a bitstream file or --count")
    except DecodeError as error:
        print(f"wetherm: {error}", file=sys.stderr)
        return 2
    print(f"count       = {result['count']} of {result['clocks']}")
    print(f"mu          = {result['mu']:.6f}")
    print(f"temperature = {result['temperature_c']:.2f} C")
    if options.expect is not None:
        try:
            expected = mu_from_temperature(options.expect + options.offset) * result["clocks"]
        except DecodeError as error:
            print(f"wetherm: {error}", file=sys.stderr)
            return 2
        print(f"expected    = {expected:.2f} of {result['clocks']} at {options.expect:g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
