# ---------------------------------------------------------------------------
# warmup_check.py    first conversion against the settled one
# ---------------------------------------------------------------------------
"""Exit 1 unless the warm-up bench's first count is within 1 of the settled one.

    python3 scripts/warmup_check.py build/warmup/spec/warmup/*/command.log
"""

import re
import sys

LIMIT_COUNTS = 1


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        text = open(sys.argv[1]).read()
    except OSError as error:
        sys.exit(f"warmup_check: {error}")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
    for name in ("first_count", "settled_count", "warmup_difference_counts"):
        if name not in figures:
            sys.exit(f"warmup_check: {name} missing from {sys.argv[1]}")
    difference = float(figures["warmup_difference_counts"])
    verdict = "met" if difference <= LIMIT_COUNTS else "missed"
    print(f"first count {figures['first_count']}, settled count {figures['settled_count']}: "
          f"difference {difference:g} counts, limit {LIMIT_COUNTS}, {verdict}")
    sys.exit(0 if verdict == "met" else 1)


if __name__ == "__main__":
    main()
