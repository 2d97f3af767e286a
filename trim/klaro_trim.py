#!/usr/bin/env python3
# ============================================================================
# klaro_trim.py  production trim code from tester counts
# ============================================================================
"""Compute the KLARO trim code from codes read at Ve = 0.

Input: CSV rows of ``trim,code`` (a header line ``trim,code`` is allowed), with
several conversions at each of at least two trim codes. Output: the trim code
whose fitted mean code lies closest to zero.
"""

import argparse
import sys

TRIM_CODES = 32
CODE_MIN, CODE_MAX = -128, 127


class TrimError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def parse_counts(text):
    """Pairs (trim, code) from CSV text. Any line that is not two integers fails."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.replace(" ", "").lower() == "trim,code":
            continue
        words = [word.strip() for word in line.split(",")]
        if len(words) != 2:
            raise TrimError(f"line {number}: expected 'trim,code', got {line!r}")
        try:
            trim, code = int(words[0]), int(words[1])
        except ValueError:
            raise TrimError(f"line {number}: not two integers: {line!r}") from None
        if not 0 <= trim < TRIM_CODES:
            raise TrimError(f"line {number}: trim code {trim} outside 0 to {TRIM_CODES - 1}")
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"line {number}: code {code} outside {CODE_MIN} to {CODE_MAX}")
        pairs.append((trim, code))
    return pairs


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def fit(pairs):
    """Least-squares line through the mean code at each trim code: (slope, intercept)."""
    means = {}
    for trim, code in pairs:
        means.setdefault(trim, []).append(code)
    if len(means) < 2:
        raise TrimError(f"counts at {len(means)} trim code(s); at least two are needed")
    # a saturated code carries no slope information
    if any(code in (CODE_MIN, CODE_MAX) for codes in means.values() for code in codes):
        raise TrimError("a code is saturated at -128 or +127; the part is out of range")
    xs = sorted(means)
    ys = [sum(means[x]) / len(means[x]) for x in xs]
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def trim_code(pairs):
    """The trim code that brings the fitted code closest to zero, and the fitted zero crossing.

    A higher trim code steers units to rail_p, so the code must rise with the trim
    code. A flat or falling fit means swapped bits or a broken part, and fails.
    """
    slope, intercept = fit(pairs)
    if slope <= 0:
        raise TrimError(f"the code falls or stays flat with the trim code (slope {slope:.3f} counts per step)")
    zero = -intercept / slope
    if not -0.5 <= zero <= TRIM_CODES - 0.5:
        raise TrimError(f"the offset needs trim code {zero:.1f}, outside 0 to {TRIM_CODES - 1}")
    return min(max(round(zero), 0), TRIM_CODES - 1), zero, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("counts", help="CSV file of trim,code rows, or - for standard input")
    args = parser.parse_args(argv)
    try:
        text = sys.stdin.read() if args.counts == "-" else open(args.counts).read()
        code, zero, slope = trim_code(parse_counts(text))
    except (OSError, TrimError) as error:
        print(f"klaro_trim: {error}", file=sys.stderr)
        return 2
    print(f"trim_code = {code}")
    print(f"trim_zero = {zero:.3f}")
    print(f"counts_per_step = {slope:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
