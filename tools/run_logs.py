"""Figures that a sign-off run's benches printed in their logs."""
import os
import re

CORNER_TEMPS = {"tt": 27, "ss": 105, "ss_cold": -40, "ff": -40, "ff_hot": 105}
CORNERS = tuple(CORNER_TEMPS)


class InputError(ValueError):
    pass


def figure(spec, bench, corner, name, log="run.log"):
    """The one value of name that the bench printed at the corner, at the corner's own temperature."""
    folders = (corner, f"{corner}_temp_{CORNER_TEMPS[corner]:.1f}")
    paths = [os.path.join(spec, bench, folder, log) for folder in folders]
    path = next((path for path in paths if os.path.exists(path)), paths[0])
    try:
        text = open(path).read()
    except OSError as error:
        raise InputError(f"no log {path}") from error
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise InputError(f"{path} holds {len(found)} lines of {name}, not one")
    return float(found[0])
