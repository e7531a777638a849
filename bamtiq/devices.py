# ----------------------------------------------------------------------------
# devices.py : kit MOS instance lines with junction areas
# ----------------------------------------------------------------------------
import math

FINGER_MAX_UM = 5.0
END_DIFFUSION_UM = 0.34
SHARED_DIFFUSION_UM = 0.38
WIDTH_MIN_UM = 0.15


def fingers(width_um):
    """Odd finger count, so that both ends of a device are source."""
    count = max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))
    if count % 2 == 0:
        count += 1
    return count


def junctions(width_um, count):
    """Source and drain areas (m2) and perimeters (m) by the kit's odd-finger rule."""
    finger = max(width_um / count, WIDTH_MIN_UM) * 1e-6
    z1 = END_DIFFUSION_UM * 1e-6
    z2 = SHARED_DIFFUSION_UM * 1e-6
    half = (count - 1) / 2
    area = finger * (z1 + half * z2)
    perimeter = 2 * (finger * (half + 1) + z1 + half * z2)
    return area, perimeter


def mos(name, kind, drain, gate, source, bulk, width_um, length_um, comment=""):
    count = fingers(width_um)
    area, perimeter = junctions(width_um, count)
    line = (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
            f"w={width_um:.2f}u l={length_um:.2f}u ng={count} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    if comment:
        line += f" $ {comment}"
    return line
