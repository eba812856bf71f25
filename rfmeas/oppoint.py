# ------------------------------------------------------------------------------
# oppoint.py: operating-point windows against an unbiased chain
# ------------------------------------------------------------------------------

from rfmeas.errors import MeasError

# The windows refuse the beta multiplier's zero state, which an .ac deck would hide,
# and are wide so that a copy ratio off by half or double reaches its own row.
IREF_UA = (25.0, 300.0)  # uA, 37-112 uA designed; a dead reference leaks nA
I1_MA   = (0.5, 30.0)    # mA, 3.6-9.9 mA designed
I3_MA   = (1.0, 100.0)   # mA, 15-44 mA designed


def check(iref_ua, i1_ma, i3_ma):
    """MeasError naming every current outside its window, bounds inclusive."""
    misses = []
    for name, value, (lo, hi), unit in (
        ("iref_ua", iref_ua, IREF_UA, "uA"),
        ("i1_ma", i1_ma, I1_MA, "mA"),
        ("i3_ma", i3_ma, I3_MA, "mA"),
    ):
        if not lo <= value <= hi:
            misses.append(f"{name} = {value:.6g} {unit} outside {lo:g}-{hi:g}")
    if misses:
        raise MeasError("unbiased operating point: " + "; ".join(misses))
