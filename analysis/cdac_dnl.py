import sys

import numpy as np

from .linearity import linearity_from_weights
from .records import RecordError, read_record

BITS = 10
DNL_LIMIT_LSB = 0.7


class SignError(ValueError):
    pass


def weights_from_record(path, bits=BITS):
    names = [f"w{bit}" for bit in range(bits)]
    values = read_record(path, expected=names)
    return np.array([values[name] for name in names])


def check_signs(weights):
    """Each weight is printed against the direction in which its pattern drives the bit,
    so each must be positive."""
    wrong = [f"w{bit} = {weight:.6g}" for bit, weight in enumerate(weights) if not weight > 0]
    if wrong:
        raise SignError("step against the driven pattern, a bottom plate on the wrong side: "
                        + ", ".join(reversed(wrong)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m analysis.cdac_dnl FILE", file=sys.stderr)
        return 2
    try:
        weights = weights_from_record(argv[0])
        check_signs(weights)
        result = linearity_from_weights(weights)
    except (RecordError, ValueError) as error:
        print(f"cdac_dnl: {error}", file=sys.stderr)
        return 1
    passed = result.dnl_max <= DNL_LIMIT_LSB and result.missing_codes == 0
    print(f"dnl_max_lsb = {result.dnl_max:.6g}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"dnl_pass = {int(passed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
