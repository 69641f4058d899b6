"""What the cases measure on the plant's records, kept free of the simulator so it can be tested."""
import math


class MeasureError(ValueError):
    pass


def slips(edges, start, stop):
    """Changes of the FB-to-reference cycle offset between FB edges in [start, stop].

    edges holds (time, FB minus nearest CKD, CKD index minus FB count) for each FB rise."""
    count, last = 0, None
    for when, _, offset in edges:
        if when < start or when > stop:
            continue
        if last is not None and offset != last:
            count += 1
        last = offset
    return count


def mean_frequency(phases, end, cycles):
    """DCO frequency over the last cycles reference periods up to end, from (time, phase) samples."""
    samples = [entry for entry in phases if entry[0] <= end]
    if cycles < 1 or len(samples) <= cycles:
        raise MeasureError(f"fewer than {cycles + 1} reference edges before {end * 1e6:.3f} us")
    (start_time, start_phase), (end_time, end_phase) = samples[-cycles - 1], samples[-1]
    if not end_time > start_time or not all(map(math.isfinite, (start_phase, end_phase))):
        raise MeasureError("phase samples are not usable")
    return (end_phase - start_phase) / (end_time - start_time)


def common_kp(props, count):
    """Most common |prop - 16| over the last count proportional codes; the larger one on a tie."""
    values = [abs(prop - 16) for prop in props[-count:]]
    if not values:
        raise MeasureError("no proportional code seen")
    return max(set(values), key=lambda value: (values.count(value), value))


def sign_correlation(signs):
    """Lag-one autocorrelation of BBPD signs (1 early, 0 late)."""
    if len(signs) < 16 or any(sign not in (0, 1) for sign in signs):
        raise MeasureError("need 16 or more signs of 0 or 1")
    values = [1 - 2 * sign for sign in signs]
    mean = sum(values) / len(values)
    centred = [value - mean for value in values]
    power = sum(value * value for value in centred)
    if power == 0:
        return 1.0
    return sum(a * b for a, b in zip(centred, centred[1:])) / power


def flag_at(changes, when):
    """Value of a flag at a time, from its (time, value) changes; 0 before the first."""
    value = 0
    for change, flag in changes:
        if change > when:
            break
        value = flag
    return value


def first_change(changes, after, value):
    for when, flag in changes:
        if when >= after and flag == value:
            return when
    return None


def longest_high(changes, start, stop):
    """Longest time the flag stays high within [start, stop]."""
    longest = 0.0
    rose = start if flag_at(changes, start) else None
    for when, value in changes:
        if when <= start or when > stop:
            continue
        if value and rose is None:
            rose = when
        elif not value and rose is not None:
            longest, rose = max(longest, when - rose), None
    if rose is not None:
        longest = max(longest, stop - rose)
    return longest
