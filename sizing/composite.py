"""Composite transistor netlists"""

from sizing import ekv, kit


def composite_lines(name, drain, gate, source, bulk, device, width, length, m):
    """one source-side unit under m drain-side units, the project's composite form"""
    if m < 1 or int(m) != m:
        raise ValueError(f"composite m must be a whole number >= 1, got {m}")
    middle = f"{name}_x"
    lines = [f"* composite {name} m={m}",
             kit.mos_line(f"{name}s", middle, gate, source, bulk, device, width, length)]
    for index in range(1, m + 1):
        lines.append(kit.mos_line(f"{name}d{index}", drain, gate, middle, bulk, device, width, length))
    return lines


def equivalent_ratio(width, length, m):
    return ekv.composite_ratio(width, length, m)
