import argparse
import os
import sys

import numpy as np

from jelwake.measure import (
    MeasureError,
    count_runts,
    crossings,
    cycles,
    divide_time,
    first_full_pulse,
    last_pulse_end,
    retiming_margin,
    first_crossing,
    half_cycles,
    last_outside,
    running_mean,
    settled_period,
    settled_swing,
    swing_before,
    time_swing_reaches,
    time_swing_stays,
    value_at,
    window_mean,
)
from jelwake.raw import RawError, plain_name, read_raw, vector

NS = 1e-9
RIPPLE_WINDOW = 0.1 * NS
RETIME_EDGE = "rise"
KICK_WINDOW = 50e-12


def wake(raw, supply, threshold):
    time = vector(raw, "time")
    en = vector(raw, "en")
    middle = supply / 2

    # edges
    t_en = first_crossing(time, en, middle, "rise", what="en")
    t_ready = first_crossing(time, vector(raw, "ready"), middle, "rise", after=t_en, what="ready")
    t_off = first_crossing(time, en, middle, "fall", after=t_ready, what="en")
    t_amp_ok = first_crossing(time, vector(raw, "amp_ok"), middle, "rise", after=t_en, what="amp_ok")
    t_release = first_crossing(time, vector(raw, "release"), middle, "rise", after=t_en, what="release")
    gate = vector(raw, "gate_open")
    t_open = first_crossing(time, gate, 0.0, "rise", after=t_release, what="the gating latch")
    t_close = first_crossing(time, gate, 0.0, "fall", after=t_off, what="the gating latch")
    t_pon_off = first_crossing(time, vector(raw, "pon"), middle, "fall", after=t_off, what="pon")
    if time[-1] < t_pon_off + 1.0 * NS:
        raise MeasureError(f"run ends {(time[-1] - t_pon_off) / NS:.2f} ns after pon falls, 1 ns needed")

    # core swing
    drive = vector(raw, "dp") - vector(raw, "dn")
    core = cycles(half_cycles(time, drive))
    core_vpp = settled_swing(core, t_off - 2.0 * NS, t_off - 0.1 * NS, "the core")
    if core_vpp < 0.1:
        raise MeasureError(f"settled core swing {core_vpp:.4f} V is under 0.1 V")
    t_90 = time_swing_stays(core, 0.9 * core_vpp, t_off)
    ready_swing = swing_before(core, t_ready)

    # gated clock at the load, checked from power-down through the burst to the next power-down
    clock = vector(raw, "ckp") - vector(raw, "ckn")
    clock_start = t_ready + 1.0 * NS
    clock_stop = t_off - 0.1 * NS
    clock_vpp = settled_swing(cycles(half_cycles(time, clock)), clock_start, clock_stop, "the gated clock")
    period = settled_period(time, clock, clock_start, clock_stop)
    runts = count_runts(time, clock, t_open, period, clock_vpp / 2)
    t_full = first_full_pulse(time, clock, t_open, period, clock_vpp / 2)
    t_last = last_pulse_end(time, clock, t_close)
    gated = float(np.max(clock[(time >= t_open - 1.0 * NS) & (time <= t_open)]))
    outside = (time <= t_open) | (time >= t_last + period / 2)
    outside_rise = float(np.max(clock[outside])) - gated

    # supply power
    power = window_mean(time, vector(raw, "vdd") * vector(raw, "idd"), t_off - 1.5 * NS, t_off - 0.1 * NS)
    if power <= 0:
        raise MeasureError(f"supply power {power * 1e3:.4g} mW is not positive; idd must flow into the IP")

    # step times
    vbn = vector(raw, "vbn")
    vbn_level = 0.95 * value_at(time, vbn, t_off)
    if vbn_level <= 0:
        raise MeasureError("vbn is not positive while enabled")
    if value_at(time, vbn, t_en) >= vbn_level:
        t_bias = t_en
    else:
        t_bias = first_crossing(time, vbn, vbn_level, "rise", after=t_en, what="vbn")
    t_threshold = time_swing_reaches(core, threshold, t_en)
    clkdiv = vector(raw, "clkdiv")
    burst_on = time <= t_off
    t_divide = divide_time(time[burst_on], clkdiv[burst_on], drive[burst_on], supply)
    divider = crossings(time, clkdiv, middle, "rise")
    edges = int(np.count_nonzero((divider > t_amp_ok) & (divider <= t_open)))
    clkdiv_period = float(np.median(np.diff(divider[(divider > t_ready) & (divider < t_off)])))
    t_first_edge = first_crossing(time, clkdiv, middle, "rise", after=t_en, what="clkdiv")

    # the controller's amp_ok flop samples on the first rising clkdiv edge after amp_ok
    t_taken = first_crossing(time, clkdiv, middle, "rise", after=t_amp_ok, what="clkdiv after amp_ok")

    # retiming into the last flop, over the release edge and the disable edge
    setup, hold = retiming_margin(time, vector(raw, "rt_data"), vector(raw, "rt_clock"), RETIME_EDGE,
                                  start=t_release, stop=t_close)

    # the kick: the gates' differential step in the half period after the kick's plate rises
    t_kick = first_crossing(time, vector(raw, "kick_plate"), middle, "rise", after=t_en, what="the kick's plate")
    gates = np.abs(vector(raw, "gp") - vector(raw, "gn"))
    kick = float(np.max(gates[(time >= t_kick) & (time <= t_kick + KICK_WINDOW)]))

    # core device voltages while running
    burst = (time >= t_en) & (time <= t_pon_off)
    terminals = {name: vector(raw, name)[burst] for name in ("gp", "gn", "dp", "dn", "sp", "sn")}
    vgs = max(np.max(np.abs(terminals["g" + half] - terminals["s" + half])) for half in "pn")
    vgd = max(np.max(np.abs(terminals["g" + half] - terminals["d" + half])) for half in "pn")
    vds = max(np.max(np.abs(terminals["d" + half] - terminals["s" + half])) for half in "pn")

    return {
        "wakeup_ns": (max(t_ready, t_90) - t_en) / NS,
        "tstart_ns": (t_90 - t_en) / NS,
        "core_vpp": core_vpp,
        "ready_swing_pct": 100 * ready_swing / core_vpp,
        "clock_vpp": clock_vpp,
        "power_mw": power * 1e3,
        "runts": runts,
        "t_bias_ns": (t_bias - t_en) / NS,
        "kick_mv": kick * 1e3,
        "t_first_edge_ns": (t_first_edge - t_en) / NS,
        "t_divide_ns": (t_divide - t_en) / NS,
        "t_threshold_ns": (t_threshold - t_en) / NS,
        "t_amp_ok_ns": (t_amp_ok - t_en) / NS,
        "t_release_ns": (t_release - t_en) / NS,
        "t_open_ns": (t_open - t_en) / NS,
        "edges_to_release": edges,
        "amp_ok_after_threshold_ns": (t_amp_ok - t_threshold) / NS,
        "divide_before_threshold_ns": (t_threshold - t_divide) / NS,
        "divide_before_count_ns": (t_taken - t_divide) / NS,
        "release_to_open_ns": (t_open - t_release) / NS,
        "ladder_excess_ns": (t_open - t_release - clkdiv_period) / NS,
        "ready_after_pulse_ns": (t_ready - t_full) / NS,
        "outside_rise_v": outside_rise,
        "holdoff_margin_ns": (t_pon_off - t_last - clkdiv_period) / NS,
        "retime_setup_ps": setup * 1e12,
        "retime_hold_ps": hold * 1e12,
        "vgs_max_v": vgs,
        "vgd_max_v": vgd,
        "vds_max_v": vds,
    }


def pdown(raw, supply):
    time = vector(raw, "time")
    en = vector(raw, "en")
    idd = vector(raw, "idd")

    falling = crossings(time, en, supply / 2, "fall")
    if falling.size == 0:
        raise MeasureError("no falling edge of en")
    t_off = float(falling[-1])
    end = float(time[-1])
    if end < t_off + 110 * NS:
        raise MeasureError(f"run ends {(end - t_off) / NS:.1f} ns after en falls, 110 ns needed")

    # a current of the wrong sign would pass any maximum, so check it while enabled
    rising = crossings(time, en, supply / 2, "rise")
    rising = rising[rising < t_off]
    t_on = float(rising[-1]) if rising.size else float(time[0])
    if window_mean(time, idd, t_on, t_off) <= 0:
        raise MeasureError("idd is not positive while enabled; idd must flow into the IP")
    ready = crossings(time, vector(raw, "cmos_ready"), supply / 2, "rise")
    if not np.any((ready > t_on) & (ready < t_off)):
        raise MeasureError("ready did not rise before en fell; the power-down must follow a burst")

    figures = {
        "idd_ua": window_mean(time, idd, end - 10 * NS, end) * 1e6,
        "idd_20ns_ua": window_mean(time, idd, t_off + 19 * NS, t_off + 21 * NS) * 1e6,
        "idd_100ns_ua": window_mean(time, idd, t_off + 99 * NS, t_off + 101 * NS) * 1e6,
    }

    # cmos nets at a rail
    nets = [name for name in raw if plain_name(name).startswith("cmos_")]
    if nets:
        tail = time >= end - 10 * NS
        distance = 0.0
        for name in nets:
            values = np.append(raw[name][tail], value_at(time, raw[name], end - 10 * NS))
            distance = max(distance, float(np.max(np.minimum(np.abs(values), np.abs(values - supply)))))
        figures["rail_error_pct"] = 100 * distance / supply
    return figures


def bias(raw, supply):
    time = vector(raw, "time")
    t_en = first_crossing(time, vector(raw, "en"), supply / 2, "rise", what="en")

    outputs = [name for name in raw if plain_name(name).startswith("out_")]
    if not outputs:
        raise MeasureError("no out_ vectors")

    # bias outputs are dc levels: ripple from the running oscillator (10 and 20 GHz) is averaged
    # over one of its periods before the band is applied
    latest = t_en
    for name in outputs:
        values = running_mean(time, raw[name], RIPPLE_WINDOW)
        final = float(values[-1])

        # a final value near zero takes its band from the full scale, vdd or the current's peak
        full_scale = float(np.max(np.abs(values))) if raw.kinds.get(name) == "current" else supply
        band = 0.05 * (full_scale if abs(final) < 0.05 * full_scale else abs(final))
        last = last_outside(time, values, final, band)
        if last is not None:
            latest = max(latest, last)

    if time[-1] - latest < 2 * NS:
        raise MeasureError(f"not settled: outputs still move {(time[-1] - latest) / NS:.2f} ns before the end")
    return {"settle_ns": (latest - t_en) / NS}


def supply_voltage(option, raw, bench):
    if option is not None:
        text = str(option)
    elif os.environ.get("SIGNOFF_VDD"):
        text = os.environ["SIGNOFF_VDD"]
    elif bench == "wake":
        return float(np.median(vector(raw, "vdd")))
    else:
        raise MeasureError("supply unknown: SIGNOFF_VDD is not set and --vdd is not given")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"supply '{text}' is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"supply {text} V is not positive")
    return value


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelwake.post", description="figures from a bench's raw file")
    parser.add_argument("bench", choices=("wake", "pdown", "bias"))
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--threshold", type=float, default=0.89,
                        help="detector threshold in V, peak to peak of dp - dn, at which t_threshold is taken "
                             "(det_threshold.threshold_vpp at tt)")
    args = parser.parse_args(argv)

    try:
        if args.raw:
            path = args.raw
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{args.bench}.raw")
        else:
            raise MeasureError("SIGNOFF_DIR is not set and --raw is not given")
        raw = read_raw(path)
        supply = supply_voltage(args.vdd, raw, args.bench)
        if args.bench == "wake":
            if not args.threshold > 0:
                raise MeasureError(f"threshold {args.threshold} V is not positive")
            figures = wake(raw, supply, args.threshold)
        elif args.bench == "pdown":
            figures = pdown(raw, supply)
        else:
            figures = bias(raw, supply)
    except (RawError, MeasureError) as error:
        print(f"jelwake.post {args.bench}: {error}", file=sys.stderr)
        return 1

    garbled = [name for name, value in figures.items() if not np.isfinite(value)]
    if garbled:
        print(f"jelwake.post {args.bench}: {', '.join(garbled)} not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
