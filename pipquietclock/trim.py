"""Trim code arithmetic of the tapped string: R(code) = R_nom (0.753 + 0.01645 code)."""

TARGET_HZ = 16e6
CENTRE_CODE = 15
LOWEST_CODE, HIGHEST_CODE = 0, 31
BASE_SHARE = 0.753
STEP_SHARE = 0.01645
STEP_CODES = 4


def resistance_share(code):
    return BASE_SHARE + STEP_SHARE * code


def code_for_frequency(code, frequency, target=TARGET_HZ):
    """Nearest code that brings a loop measured at code to the target, since f scales as 1/R."""
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    wanted = resistance_share(code) * frequency / target
    nearest = round((wanted - BASE_SHARE) / STEP_SHARE)
    return min(HIGHEST_CODE, max(LOWEST_CODE, nearest))


def step_toward_centre(code):
    """The code four steps from code toward the centre of the range."""
    return code + STEP_CODES if code <= CENTRE_CODE else code - STEP_CODES
