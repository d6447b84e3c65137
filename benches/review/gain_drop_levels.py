#!/usr/bin/env python3
# Gain drop from output levels

import numpy as np

A0 = 1000.0
DROP_AT_EDGE = 0.024
EDGE = 0.5
K = DROP_AT_EDGE / EDGE**2


def input_voltage(output):
    """Differential input that holds a given differential output."""
    # Integral of 1 / (A0 (1 - K v^2)) from 0 to the output
    root = np.sqrt(K)
    return np.arctanh(root * output) / (root * A0)


def pair_gain(low, high):
    return (high - low) / (input_voltage(high) - input_voltage(low))


def drop_pct(edge_gain, centre_gain):
    return 100.0 * (1.0 - edge_gain / centre_gain)


print(f"gain(v) = {A0:g} (1 - {K:g} v^2), true drop at {EDGE} V is {100 * DROP_AT_EDGE:g} %")

# Eleven levels, gains between adjacent levels
levels = np.linspace(-EDGE, EDGE, 11)
gains = pair_gain(levels[:-1], levels[1:])
centres = 0.5 * (levels[:-1] + levels[1:])
print("adjacent pairs of the 11 levels")
for middle, gain in zip(centres, gains):
    print(f"  pair centred at {middle:+.2f} V: gain {gain:.3f}")

centre_gain = gains[np.argmin(np.abs(centres))]
low_drop = drop_pct(gains[0], centre_gain)
high_drop = drop_pct(gains[-1], centre_gain)
print(f"drop_11_levels_low_pct = {low_drop:.4f}")
print(f"drop_11_levels_high_pct = {high_drop:.4f}")
print(f"drop_11_levels_pct = {max(low_drop, high_drop):.4f}")

# Close pairs 10 mV either side of the edges and of zero
offset = 0.010
close_centre = pair_gain(-offset, offset)
close_low = pair_gain(-EDGE - offset, -EDGE + offset)
close_high = pair_gain(EDGE - offset, EDGE + offset)
extra = [-EDGE - offset, -EDGE + offset, -offset, offset, EDGE - offset, EDGE + offset]
print(f"close pairs: {len(levels) + len(extra)} levels, extra at " + ", ".join(f"{level:+.2f}" for level in extra) + " V")
low_drop = drop_pct(close_low, close_centre)
high_drop = drop_pct(close_high, close_centre)
print(f"drop_close_pairs_low_pct = {low_drop:.4f}")
print(f"drop_close_pairs_high_pct = {high_drop:.4f}")
print(f"drop_close_pairs_pct = {max(low_drop, high_drop):.4f}")
print(f"drop_true_pct = {100 * DROP_AT_EDGE:.4f}")
