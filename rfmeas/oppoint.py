"""Operating-point design windows (design review R7: no figures from an unbiased chain).

A failed operating point can leave the beta multiplier at zero current; the .ac
decks then still print S11, mu and S22 as if real. The sp bench prints I_ref, I1 and
I3 at its operating point, and a run outside these windows gives no figures. The
windows hold the designed currents at every corner (the constant-gm law moves them
0.57x to 1.7x of typical) with margin, and exclude a dead or runaway bias.
"""

from rfmeas.errors import MeasError

IREF_UA = (30.0, 260.0)  # uA, reference: 50-150 uA designed at tt, x0.57..x1.7 over corners
I1_MA = (2.5, 15.0)      # mA, driver M1: 5-8 mA designed at tt
I3_MA = (8.0, 45.0)      # mA, power stage M3: 22-25 mA at tt, >= 13 mA at ss_cold


def check(iref_ua, i1_ma, i3_ma):
    """Raise MeasError naming every current outside its window (bounds inclusive)."""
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
