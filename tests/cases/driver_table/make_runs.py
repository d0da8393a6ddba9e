#!/usr/bin/env python3
# Writes the made-up wrdata runs of test_surrogate_driver_table.cpp into this folder

from pathlib import Path

ps = 1e-12
fF = 1e-15
vdd = 0.7
levels = [-0.2, 0.2, 0.6, 1.0]
bottom, top, ramp = -0.5, 1.3, 20 * ps
slope = (top - bottom) / ramp
before_start, after_start, stop = 50 * ps, 140 * ps, 200 * ps
kinds = [("victim_rise", True, 500e-6, 1.5 * fF, 2.5 * fF),
         ("victim_fall", False, 400e-6, 2.0 * fF, 1.0 * fF),
         ("aggressor_rise", True, 1000e-6, 3.0 * fF, 4.0 * fF),
         ("aggressor_fall", False, 900e-6, 3.5 * fF, 0.5 * fF)]


# Output stage switches from 110 to 120 ps
def switched(t):
    return min(1.0, max(0.0, (t - 110 * ps) / (10 * ps)))


# Current into the node: the cell holds its start rail and then drives toward the other one
def static(rise, g, s, v):
    start, final = (0.0, vdd) if rise else (vdd, 0.0)
    return (1 - s) * g * (start - v) + s * g * (final - v)


def ramp_level(start, t):
    if t <= start or t >= start + 2 * ramp:
        return bottom
    if t <= start + ramp:
        return bottom + slope * (t - start)
    return top - slope * (t - start - ramp)


def ramp_slope(start, t):
    if t <= start or t >= start + 2 * ramp:
        return 0.0
    return slope if t < start + ramp else -slope


# At a corner of the ramp side picks the slope before it (-1) or after it (+1), as ngspice prints two rows
def ramp_current(rise, g, c, start, s, t, side):
    return static(rise, g, s, ramp_level(start, t)) - c * ramp_slope(start, t + side * 1e-3 * ps)


names, columns = [], []
for name, rise, g, c_before, c_after in kinds:
    for j, level in enumerate(levels):
        names.append(f"i(vhold_{name}_{j})")
        columns.append(lambda t, side, rise=rise, g=g, level=level: static(rise, g, switched(t), level))
        names.append(f"v(gate_{name}_{j})")
        columns.append(lambda t, side, rise=rise: vdd * (1 - switched(t)) if rise else vdd * switched(t))
    names.append(f"i(vramp_{name}_before)")
    columns.append(lambda t, side, rise=rise, g=g, c=c_before: ramp_current(rise, g, c, before_start, 0.0, t, side))
    names.append(f"i(vramp_{name}_after)")
    columns.append(lambda t, side, rise=rise, g=g, c=c_after: ramp_current(rise, g, c, after_start, 1.0, t, side))

corners = {before_start, before_start + ramp, before_start + 2 * ramp, after_start, after_start + ramp,
           after_start + 2 * ramp}
rows = []
for step in range(41):
    t = step * 5 * ps
    sides = (-1, 1) if any(abs(t - corner) < 1e-3 * ps for corner in corners) else (0,)
    for side in sides:
        rows.append((t, [column(t, side) for column in columns]))


def text(names, rows):
    out = " time" + "".join(f" {name}" for name in names) + "\n"
    for t, values in rows:
        out += f" {t:.10e}" + "".join(f" {value:.10e}" for value in values) + "\n"
    return out


folder = Path(__file__).parent
(folder / "run.txt").write_text(text(names, rows))

dropped = names.index("i(vhold_aggressor_fall_2)")
(folder / "missing_column.txt").write_text(
    text(names[:dropped] + names[dropped + 1:], [(t, v[:dropped] + v[dropped + 1:]) for t, v in rows]))

garbled = text(names, rows).splitlines(keepends=True)
words = garbled[20].split()
words[7] = "1.2.5e-04"
garbled[20] = " " + " ".join(words) + "\n"
(folder / "garbled.txt").write_text("".join(garbled))

whole = text(names, rows).splitlines(keepends=True)
(folder / "truncated.txt").write_text("".join(whole[:36]))
(folder / "truncated_row.txt").write_text("".join(whole[:36]) + whole[36][:200])
