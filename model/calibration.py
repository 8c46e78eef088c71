"""Band and pump-code calibration rules"""

import math


def kept_band(at_middle, target, bands):
    """Band that the calibration keeps for target, as the logic searches it.

    at_middle gives a band's frequency at V_mid and is called for as few bands as the search
    needs. The search finds the last band at or below target, then keeps it or the next band,
    whichever lies nearer. The bands must be consecutive and rise in frequency.
    """
    bands = list(bands)
    if not bands or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("the bands must be a run of consecutive numbers")
    first, last = bands[0], bands[-1]
    while first < last:
        half = (first + last + 1) // 2
        if at_middle(half) <= target:
            first = half
        else:
            last = half - 1
    kept = [first] + ([first + 1] if first + 1 in bands else [])
    return min(kept, key=lambda band: abs(at_middle(band) - target))


# gain count window: 320 clk_half cycles, which is 640 reference cycles or 4.0 us at 160 MHz
WINDOW_HALF_CYCLES = 320
WINDOW_REFERENCE_CYCLES = 2 * WINDOW_HALF_CYCLES

# loop gain target K = Icp Kvco at the nominal reference, supply and resistor
TARGET_GAIN = 45e-6 * 1e9
UNIT_CURRENT = 15e-6
CODE_OFFSET = 16
NOMINAL_VDD = 1.8
NOMINAL_REFERENCE = 160e6
TAP_SPAN = 0.81 - 0.13
ILFD_RATIO = 5

# The pump's unit current is a fixed fraction of vdd across a resistor matched to R2, so
# Icp = (16 + icp_code) x vdd / R2 x a constant. The count difference is Kvco over the taps' span,
# 0.68 vdd, for 640 reference cycles, so it goes as Kvco vdd / f_ref. Holding (16 + icp_code) times
# the difference at PRODUCT therefore holds Icp Kvco R2 / f_ref, with vdd cancelled. The crossover
# goes as Icp Kvco R2 / N, so it holds over the supply and the resistor corner, and follows the
# reference in proportion. PRODUCT is (16 + icp_code) times the difference at nominal, with the
# icp_code whose current gives K = 45 uA GHz/V there.
PRODUCT = round(TARGET_GAIN * WINDOW_REFERENCE_CYCLES * TAP_SPAN * NOMINAL_VDD
                / (UNIT_CURRENT * ILFD_RATIO * NOMINAL_REFERENCE))

# icp_code is the number of these thresholds that the count difference falls below
THRESHOLDS = tuple(math.ceil(2 * PRODUCT / (2 * CODE_OFFSET + 1 + 2 * code)) for code in range(15))


def icp_code(difference):
    """Pump code for a gain count difference.

    difference is the ILFD output cycles counted over the window at V_hi' less those at V_lo',
    with the kept ILFD code (clk_fb counts times 4, extended by fb_state). The code is the one
    that brings (16 + icp_code) * difference nearest PRODUCT, which is the same as counting the
    thresholds that difference falls below.
    """
    if int(difference) != difference:
        raise ValueError("the count difference is a whole number of ILFD cycles")
    return sum(1 for threshold in THRESHOLDS if difference < threshold)


def count_difference(f_high, f_low, f_ref):
    """Ideal count difference for the VCO at f_high (V_hi') and f_low (V_lo') and a reference, as
    the logic would count it, before the count's own one-cycle quantisation."""
    return WINDOW_REFERENCE_CYCLES * (f_high - f_low) / (ILFD_RATIO * f_ref)


# The gain step as the logic runs it after the ILFD edge tests, in reference cycles. V_hi' and then
# V_lo' are each held for the tap settle (32 clk_half cycles) and the exact-ratio test (160 clk_mon
# cycles, 256 reference cycles at the target). The count at V_lo' starts as its test ends, and the
# count at V_hi' after another tap settle.
TAP_SETTLE_REFERENCE_CYCLES = 64
EXACT_TEST_REFERENCE_CYCLES = 256
V_LO2_SELECT, V_MID_SELECT, V_HI2_SELECT = 0, 2, 4


def gain_counts(params, band, ilfd_code, f_ref, forced=3e-6, seed=0):
    """ILFD cycles that the time-domain model gives over the two count windows, (V_lo', V_hi'),
    after the steps that precede them, so that the force buffer's finite current and C2's settling
    behind R2 reach the count as they reach the logic's."""
    from model.loop import Loop

    loop = Loop(params, seed=seed)
    loop.set_inputs(0.0, en=1, band=band, ilfd_code=ilfd_code, icp_code=0, vctrl_force=1, vctrl_sel=V_MID_SELECT)
    period = 1 / f_ref
    test = (TAP_SETTLE_REFERENCE_CYCLES + EXACT_TEST_REFERENCE_CYCLES) * period
    window = WINDOW_REFERENCE_CYCLES * period
    time = params.start_time + forced
    loop.advance(time)
    loop.set_inputs(time, vctrl_sel=V_HI2_SELECT)
    time += test
    loop.advance(time)
    loop.set_inputs(time, vctrl_sel=V_LO2_SELECT)
    time += test
    counts = []
    for select in (V_LO2_SELECT, V_HI2_SELECT):
        if select == V_HI2_SELECT:
            loop.set_inputs(time, vctrl_sel=select)
            time += TAP_SETTLE_REFERENCE_CYCLES * period
        loop.advance(time)
        start = math.floor(loop.ilfd_phase)
        time += window
        loop.advance(time)
        counts.append(math.floor(loop.ilfd_phase) - start)
    return counts[0], counts[1]
