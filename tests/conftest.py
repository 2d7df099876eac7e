# Synthetic bench records

import math

import numpy as np
import pytest

VDD = 1.8
PERIOD = 97.66e-9
EDGE = 0.2e-9
DECISION_DELAY = 8e-9


def ideal_bits(vin_mv, count):
    # Work in whole millivolts so that the ties at VCM fall exactly.
    vo = 700 + (vin_mv - 300) // 2
    bits = []
    for _ in range(count):
        bit = int(vo > 700)
        bits.append(bit)
        vo += (vin_mv - (1100 if bit else 300)) // 2
    return bits


def logic(changes, initial=0, vdd=VDD, edge=EDGE):
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in sorted(changes):
        if new != level:
            points += [(time - edge / 2, level * vdd), (time + edge / 2, new * vdd)]
            level = new
    return points


def on_grid(grid, points):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def breakpoint_grid(signals, stop, extra=()):
    times = [t for points in signals for t, _ in points] + list(extra) + [stop]
    grid = np.unique(np.round(np.array(times), 12))
    return grid[(grid >= 0) & (grid <= stop)]


def modulator_record(pattern, reset_cycles=2, period=PERIOD, vdd=VDD, first_bit=0):
    signals, stop, _ = modulator_signals(pattern, reset_cycles, period, vdd, first_bit)
    grid = breakpoint_grid(signals.values(), stop)
    record = {"time": grid}
    record.update({name: on_grid(grid, points) for name, points in signals.items()})
    return record


def modulator_signals(pattern, reset_cycles, period, vdd, first_bit):
    # CLK is high (phi2) in the first half of each period, so rising edges fall on multiples of the period
    cycles = reset_cycles + len(pattern) + 3
    stop = cycles * period
    clk = logic([(k * period, 1) for k in range(1, cycles)]
                + [(k * period + period / 2, 0) for k in range(1, cycles)], initial=0, vdd=vdd)

    # release the reset inside a phi2, so that a whole phi1 follows
    release = reset_cycles * period + period / 4
    rsti = logic([(release, 0)], initial=1, vdd=vdd)

    # decide each bit early in the phi1 before the phi2 that uses it
    decisions = [(reset_cycles * period + period / 2 + DECISION_DELAY, first_bit)]
    for index, bit in enumerate(pattern):
        decisions.append(((reset_cycles + 1 + index) * period + period / 2 + DECISION_DELAY, bit))
    bit = logic(decisions, vdd=vdd)

    # drive the DAC selects in each phi2 with a non-overlap gap
    held = [0] * (reset_cycles + 1) + [first_bit] + list(pattern) + [0] * 3
    selp_changes, seln_changes = [], []
    for k in range(1, cycles):
        on, off = k * period + 2e-9, k * period + period / 2 - 2e-9
        selected = selp_changes if held[k] else seln_changes
        selected += [(on, 1), (off, 0)]
    selp = logic(selp_changes, vdd=vdd)
    seln = logic(seln_changes, vdd=vdd)

    signals = {"clk": clk, "rsti": rsti, "bit": bit, "selp": selp, "seln": seln}
    return signals, stop, held


# Phase edges of the adc record, from the start of each half period
PHI2D_RISE = 1.0e-9
PHI2D_FALL = 0.5e-9
PHI1R_RISE = 1.5e-9
PHI1D_RISE = 2.0e-9
PHI1R_FALL = 0.3e-9
PHI1D_FALL = 0.8e-9
SAMPLE_DELAY = PHI1R_FALL - 0.4 * EDGE


def adc_record(pattern, residue_up, residue_down=None, offset=0.0, vin=0.8, vcm=0.7, injection=-3e-3,
               reset_cycles=2, period=PERIOD, vdd=VDD):
    # The sampled voltage bp - tp ends each counted phi1 at
    # (VIN - VCM) + e (VDAC[n-1] - VIN) + offset, with e taken by step direction,
    # and S2's opening then moves tp by the injection until the next phi2.
    residue_down = residue_up if residue_down is None else residue_down
    signals, stop, held = modulator_signals(pattern, reset_cycles, period, vdd, 0)
    cycles = len(held) - 2
    release = reset_cycles + 1
    half = period / 2

    # S2 closed through reset, then on phi1 only
    phi1r = [(release * period + PHI1R_FALL, 0)]
    phi1d, phi2d = [], []
    for k in range(1, cycles):
        phi1d += [(k * period + half + PHI1D_RISE, 1), ((k + 1) * period + PHI1D_FALL, 0)]
        if k >= release:
            phi2d += [(k * period + PHI2D_RISE, 1), (k * period + half + PHI2D_FALL, 0)]
            phi1r += [(k * period + half + PHI1R_RISE, 1), ((k + 1) * period + PHI1R_FALL, 0)]

    # bottom plate on VDAC through each phi2, settling towards VIN in the phi1 after it
    bp = [(0.0, vin)]
    tp = [(0.0, vcm)]
    for k in range(release, cycles):
        vdac = 1.1 if held[k] else 0.3
        residue = residue_up if vdac < vin else residue_down
        closed = k * period + half + PHI1D_RISE
        sample = (k + 1) * period + SAMPLE_DELAY
        settled = vin + residue * (vdac - vin) + offset
        bp += [(k * period + PHI2D_RISE, bp[-1][1]), (k * period + PHI2D_RISE + 2e-9, vdac),
               (closed, vdac), (closed + 10e-9, settled), ((k + 1) * period + PHI1D_FALL, settled)]
        opened = (k + 1) * period + PHI1R_FALL + EDGE / 2
        tp += [(opened, vcm), (opened + 0.2e-9, vcm + injection),
               ((k + 1) * period + PHI2D_RISE, vcm + injection), ((k + 1) * period + PHI2D_RISE + 1e-9, vcm)]

    signals |= {"phi1r": logic(phi1r, initial=1, vdd=vdd), "phi1d": logic(phi1d, vdd=vdd),
                "phi2d": logic(phi2d, vdd=vdd), "bp": bp, "tp": tp,
                "vin": [(0.0, vin), (stop, vin)], "vcm": [(0.0, vcm), (stop, vcm)]}
    grid = breakpoint_grid(signals.values(), stop)
    record = {"time": grid}
    record.update({name: on_grid(grid, points) for name, points in signals.items()})
    return record


# Channel changes of the decoder at the two skewed select changes of mux_select, as
# (delay from the change, channel, on). A channel turns off as its nfet gate falls,
# 0.4 ns after its pfet gate rises, and turns on as its pfet gate falls, 0.3 ns
# before its nfet gate rises.
MUX_SWITCHING = {
    800e-9: [(0.9e-9, 1, False), (1.4e-9, 3, True), (6.1e-9, 3, False), (6.5e-9, 2, True)],
    1000e-9: [(1.1e-9, 1, False), (1.6e-9, 0, True), (5.9e-9, 0, False), (6.4e-9, 2, True)],
}
MUX_LEVELS = (0.3, 0.55, 0.85, 1.1)


def mux_select_record(vdd=VDD, window=(-5e-9, 30e-9), step=0.5e-9):
    # SEL1 leads at 800 ns (01, 11, 10) and trails at 1 us (01, 00, 10), with channel 1 on before each
    selects = {
        "sel1": logic([(800.1e-9, 1), (900e-9, 0), (1005.1e-9, 1)], vdd=vdd),
        "sel0": logic([(805.1e-9, 0), (900e-9, 1), (1000.1e-9, 0)], initial=1, vdd=vdd),
    }
    nfet = {channel: [] for channel in range(4)}
    pfet = {channel: [] for channel in range(4)}
    muxo = [(0.0, MUX_LEVELS[1])]

    # channel 2 hands back to channel 1 at 900 ns, between the windows
    events = [(change + delay, channel, on) for change, changes in MUX_SWITCHING.items()
              for delay, channel, on in changes]
    for at, channel, on in sorted(events + [(900.5e-9, 2, False), (900.6e-9, 1, True)]):
        if on:
            pfet[channel].append((at, 0))
            nfet[channel].append((at + 0.3e-9, 1))
            muxo += [(at, muxo[-1][1]), (at + 5e-9, MUX_LEVELS[channel])]
        else:
            pfet[channel].append((at - 0.4e-9, 1))
            nfet[channel].append((at, 0))

    signals = dict(selects)
    for channel in range(4):
        signals[f"en{channel}"] = logic(nfet[channel], initial=int(channel == 1), vdd=vdd)
        signals[f"enb{channel}"] = logic(pfet[channel], initial=int(channel != 1), vdd=vdd)
    signals["muxo"] = muxo + [(1100e-9, muxo[-1][1])]

    # sample the two windows alone, as the bench writes them
    grid = []
    for change in MUX_SWITCHING:
        start, stop = change + window[0], change + window[1]
        edges = [t for points in signals.values() for t, _ in points if start <= t <= stop]
        grid.append(np.arange(start, stop + step / 2, step))
        grid.append(np.array(edges))
    grid = np.unique(np.round(np.concatenate(grid), 13))
    record = {"time": grid}
    record.update({name: on_grid(grid, points) for name, points in signals.items()})
    record["vdd"] = np.full_like(grid, vdd)
    return record


def step_response(elapsed, level, target, tau, slew=math.inf, dead=0.0):
    # hold for the dead time, slew until within SR tau of the target, then settle exponentially
    t = np.clip(elapsed - dead, 0, None)
    error = level - target
    if abs(error) <= slew * tau:
        return target + error * np.exp(-t / tau)
    slewing = abs(error) / slew - tau
    sign = np.sign(error)
    return np.where(t < slewing, level - sign * slew * t,
                    target + sign * slew * tau * np.exp(-(t - slewing) / tau))


def settle_record(phases, v0=0.5, gap=50e-9, injection=-10e-3, fine=0.02e-9, coarse=0.5e-9, span=150e-9, vdd=VDD,
                  dead=0.0, spike=0.0, spike_width=0.3e-9):
    # Each phase is (phi2 length, target, tau) or (phi2 length, target, tau, slew rate). VO holds
    # between phases and jumps by the injection at each phi2 fall. A spike of the given height
    # against the step, a triangle of spike_width, follows each phi2d rise.
    starts, ends = [], []
    time = gap
    for length, *_ in phases:
        starts.append(time)
        ends.append(time + length)
        time += length + gap
    stop = time

    phi2 = logic([(s - 2e-9, 1) for s in starts] + [(e, 0) for e in ends], vdd=vdd)
    phi2d = logic([(s, 1) for s in starts] + [(e + 2e-9, 0) for e in ends], vdd=vdd)
    dense = [np.arange(s, s + span, fine) for s in starts]
    grid = np.unique(np.round(np.concatenate(
        [np.arange(0, stop, coarse), breakpoint_grid([phi2, phi2d], stop, ends + [e + 1e-9 for e in ends])] + dense), 13))

    vo = np.full_like(grid, v0)
    level = v0
    for (length, target, tau, *rest), start, end in zip(phases, starts, ends):
        slew = rest[0] if rest else math.inf
        settling = (grid >= start) & (grid <= end)
        elapsed = grid[settling] - start
        vo[settling] = step_response(elapsed, level, target, tau, slew, dead)
        if spike:
            vo[settling] -= np.sign(target - level) * spike * np.clip(
                1 - np.abs(elapsed - spike_width / 2) / (spike_width / 2), 0, None)
        held = float(step_response(np.array(length), level, target, tau, slew, dead))
        after = grid > end
        vo[after] = held + injection * np.clip((grid[after] - end) / 1e-9, 0, 1)
        level = held + injection

    return {"time": grid, "vo": vo, "phi2": on_grid(grid, phi2), "phi2d": on_grid(grid, phi2d)}


def write_table(path, record):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    lines = [" " + "  ".join(f"{name:<14}" for name in names).rstrip()]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def vdd():
    return VDD
