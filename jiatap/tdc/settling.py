# ============================================================================
# settling.py : settling time of a bias node from its band crossings
# ============================================================================
import math

BAND = 0.01
NEAR_GROUND_V = 0.1


class SettlingError(ValueError):
    pass


def band(final, vdd):
    """1 % of the final value, or of VDD where the final value lies near ground."""
    return BAND * vdd if abs(final) < NEAR_GROUND_V else BAND * abs(final)


def settle_time(values, node, release, vdd):
    """Seconds from the release until the node stays within its band.

    values holds the bench's final_v, start_v, late_v, below_s and above_s
    for the node, where a band edge that was never crossed reads -1.
    """
    figures = {}
    for key in ("final_v", "start_v", "late_v", "below_s", "above_s"):
        name = f"{key}_{node}"
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SettlingError(f"{name} = {value!r} is missing or not a number")
        figures[key] = float(value)
    width = band(figures["final_v"], vdd)
    if abs(figures["late_v"] - figures["final_v"]) > width:
        raise SettlingError(f"{node} still moves late in the run ({figures['late_v']:.4f} V against "
                            f"{figures['final_v']:.4f} V at the end), so its settling is not measured")
    crossings = [figures[key] for key in ("below_s", "above_s") if figures[key] >= 0]
    if not crossings:
        if abs(figures["start_v"] - figures["final_v"]) > width:
            raise SettlingError(f"{node} starts outside its band and never crosses into it")
        return 0.0
    return max(0.0, max(crossings) - release)
