"""OTA1 offset and output common mode of one mismatch sample, worst over the held gate levels.

The mismatch bench writes one record for each level at which it holds OTA1's split gates (the
refresh level and 1 mV either side) and one for the nominal devices at the refresh level. The
figures are the offset of largest magnitude and the common-mode shift from nominal of largest
magnitude, each with its sign."""

import math

SHIFTS = (0.0, -0.001, 0.001)


class MismatchError(ValueError):
    """The records do not give the sample's figures."""


def read_records(text):
    """Return {shift: (offset in mV, common mode in V)} of the sample and the nominal common mode."""
    sample = {}
    nominal = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] not in ("mismatchsample", "mismatchnominal") or len(fields) != 4:
            raise MismatchError(f"line {number} is not a mismatch record: {line!r}")
        try:
            shift, offset, common = (float(field) for field in fields[1:])
        except ValueError:
            raise MismatchError(f"line {number} holds a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in (shift, offset, common)):
            raise MismatchError(f"line {number} holds a value that is not finite: {line!r}")
        if fields[0] == "mismatchnominal":
            if nominal is not None:
                raise MismatchError(f"line {number}: a second nominal record")
            nominal = common
        elif shift in sample:
            raise MismatchError(f"line {number}: a second record at {shift * 1e3:+g} mV")
        else:
            sample[shift] = (offset, common)
    if nominal is None:
        raise MismatchError("no nominal record")
    if sorted(sample) != sorted(SHIFTS):
        raise MismatchError(f"held shifts {sorted(sample)}, the bench runs {sorted(SHIFTS)}")
    return sample, nominal


def largest_magnitude(values):
    """Return the value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MismatchError("no values to pick from")
    return max(values, key=abs)


def worst_offset_mv(sample):
    return largest_magnitude(offset for offset, _ in sample.values())


def worst_common_mode_mv(sample, nominal):
    return largest_magnitude((common - nominal) * 1e3 for _, common in sample.values())
