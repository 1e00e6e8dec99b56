import dataclasses

REFERENCE_HZ = 100e6
DELTA_V = 0.3
SEARCH_WINDOW = 32
KVCO_WINDOW = 128
COUNT_LIMIT = 4096

TRIM_WIDTHS = (28, 20, 14, 10)

# release and parking levels, as the logic drives sel
SEL_ZERO = 1
SEL_PLUS = 2
SEL_MINUS = 3
LEVEL_VD = {SEL_ZERO: 0.0, SEL_PLUS: DELTA_V, SEL_MINUS: -DELTA_V}


class CalibrationInputError(ValueError):
    pass


def ratio(msel):
    if msel not in (0, 1, 2):
        raise CalibrationInputError(f"msel {msel} is not 0, 1 or 2")
    return 6 + msel


def search_target(msel):
    return 32 * ratio(msel)


def kvco_target(msel):
    return 128 * ratio(msel)


def kvco_hz_per_v(delta):
    """Kvco from the difference of the +dV and -dV counts over 128 cycles of the /4 clock."""
    return 4 * REFERENCE_HZ * delta / (KVCO_WINDOW * 2 * DELTA_V)


def trim_units(code):
    return 20 + (code & 7)


def trim_width(code):
    return TRIM_WIDTHS[code >> 3]


def _check_count(value, name):
    if not isinstance(value, int) or not 0 <= value < COUNT_LIMIT:
        raise CalibrationInputError(f"{name} {value!r} is not a 12-bit count")


# TRIM
def trim_code(delta, msel):
    """Code whose (20 + m) / width is nearest 36 M / delta on a log scale, lower on a tie."""
    if not isinstance(delta, int) or not 0 < delta < COUNT_LIMIT:
        raise CalibrationInputError(f"count difference {delta!r} is not in 1..4095")
    measured = delta
    wanted = 36 * ratio(msel)
    for code in range(32):
        if measured * trim_units(code) >= wanted * trim_width(code):
            break
    else:
        return 31
    if code == 0:
        return 0
    lower = code - 1
    left = wanted ** 2 * trim_width(lower) * trim_width(code)
    right = measured ** 2 * trim_units(lower) * trim_units(code)
    return lower if left <= right else code


# RELEASE LEVEL
def release_level(minus, zero, plus, msel):
    """Nearest of vd = 0, +dV and -dV to the lock point on lines through the three counts."""
    target = kvco_target(msel)
    middle = 4 * zero
    if target >= middle:
        return SEL_PLUS if 2 * (target - middle) > plus - middle else SEL_ZERO
    return SEL_MINUS if 2 * (middle - target) > middle - minus else SEL_ZERO


def kvco_short(minus, plus, msel):
    """True when no lock point lies between the -dV and +dV counts."""
    target = kvco_target(msel)
    return plus <= minus or target > plus or target < minus


# BAND SEARCH
def search(count_at, msel):
    """Bands tried and the band kept, with count_at(band) the 32-cycle count at vd = 0."""
    target = search_target(msel)
    trials = []

    def trial(band):
        count = count_at(band)
        _check_count(count, f"count of band {band}")
        trials.append((band, count))
        return count

    band = 4
    for bit in (2, 1):
        if trial(band) >= target:
            band &= ~(1 << bit)
        band |= 1 << (bit - 1)
    last = trial(band)
    if last < target and band == 7:
        return band, last, trials
    neighbour = band + 1 if last < target else band - 1
    other = trial(neighbour)
    if abs(other - target) < abs(last - target):
        return neighbour, other, trials
    return band, last, trials


@dataclasses.dataclass
class Calibration:
    band: int
    trim: int
    level: int
    cal_err: bool
    count_zero: int
    count_minus: int
    count_plus: int
    trials: list


def calibrate(count_at, kvco_counts, msel, band_override=None, trim_override=None):
    """What the logic picks: count_at(band) over 32 cycles at vd = 0, kvco_counts(band) the
    (-dV, +dV) counts over 128 cycles."""
    if band_override is None:
        band, zero, trials = search(count_at, msel)
    else:
        zero = count_at(band_override)
        _check_count(zero, f"count of band {band_override}")
        band, trials = band_override, [(band_override, zero)]
    minus, plus = kvco_counts(band)
    _check_count(minus, "the -dV count")
    _check_count(plus, "the +dV count")
    if kvco_short(minus, plus, msel):
        parked = SEL_PLUS if kvco_target(msel) > plus else SEL_MINUS
        return Calibration(band, None, parked, True, zero, minus, plus, trials)
    level = release_level(minus, zero, plus, msel)
    trim = trim_override if trim_override is not None else trim_code(plus - minus, msel)
    return Calibration(band, trim, level, False, zero, minus, plus, trials)
