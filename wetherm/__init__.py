# ---------------------------------------------------------------------------
# __init__.py    wetherm measurement and decoding package
# ---------------------------------------------------------------------------

from .decode import DecodeError, decode_count, decode_stream, mu_from_temperature, read_stream, temperature_from_mu
from .trim import DEFAULT_MODES, Modes, Trim, TrimError, decode_trimmed, one_point, two_point

__all__ = ["DecodeError", "decode_count", "decode_stream", "mu_from_temperature", "read_stream", "temperature_from_mu",
           "DEFAULT_MODES", "Modes", "Trim", "TrimError", "decode_trimmed", "one_point", "two_point"]
