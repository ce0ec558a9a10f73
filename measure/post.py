import argparse
import math
import os
import sys
from pathlib import Path

from measure import detector, loop, noise, sparams, tone, tone_current
from measure.wrdata import read_wrdata


def data_file(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def sp_figures(arguments):
    net = sparams.load_network(data_file("sp.dat"))
    figures = sparams.band_figures(net)
    figures["mu_min"], mu_hz = sparams.least(net, sparams.mu)
    figures["mu_min_ghz"] = mu_hz / 1e9
    figures["mu_prime_min"], mu_prime_hz = sparams.least(net, sparams.mu_prime)
    figures["mu_prime_min_ghz"] = mu_prime_hz / 1e9
    figures["s21_1g2_db"] = sparams.at_frequency_db(net, 1.2e9)
    return figures


def noise_figures(arguments):
    frequency, vectors = read_wrdata(data_file("noise.dat"), ["inoise_full", "inoise_nodet"])
    return {
        "nf_max_db": noise.band_max_nf_db(frequency, vectors["inoise_full"]),
        "det_cost_db": noise.det_cost_db(frequency, vectors["inoise_full"], vectors["inoise_nodet"]),
    }


def loop_figures(arguments):
    frequency, vectors = read_wrdata(data_file("loop.dat"), ["loop_gain"])
    return {
        "pm_deg": loop.phase_margin_deg(frequency, vectors["loop_gain"]),
        "loop_gain_0g4": loop.gain_at(frequency, vectors["loop_gain"], 0.4e9),
        "loop_gain_1g2": loop.gain_at(frequency, vectors["loop_gain"], 1.2e9),
        "loop_gain_1g7": loop.gain_at(frequency, vectors["loop_gain"], 1.7e9),
    }


def det_figures(arguments):
    time, vectors = read_wrdata(data_file("det.dat"), ["det"])
    levels = detector.step_levels(time, vectors["det"], arguments.first, arguments.hold, arguments.count)
    return {
        "monotonic": detector.is_monotonic(levels),
        "slope_min_mv_db": detector.slope_min_mv_db(levels),
        "settle_ns": detector.settle_ns(time, vectors["det"], arguments.first, arguments.hold, levels),
        "det_first_mv": levels[0] * 1e3,
        "det_last_mv": levels[-1] * 1e3,
    }


def det_transfer_figures(arguments):
    time, vectors = read_wrdata(data_file("det_transfer.dat"), ["det"])
    levels = detector.step_levels(time, vectors["det"], arguments.first, arguments.hold, arguments.count)
    figures = {
        "monotonic": detector.is_monotonic(levels),
        "slope_min_mv_db": detector.slope_min_mv_db(levels, arguments.step_db),
    }
    for index, level in enumerate(levels):
        figures[level_name(arguments.start_dbm + index * arguments.step_db)] = level * 1e3
    return figures


def level_name(p_dbm):
    """Figure name of DET at a whole number of dBm, det_m40dbm_mv for -40 dBm."""
    if p_dbm != round(p_dbm):
        raise ValueError(f"{p_dbm:g} dBm is not a whole number of dB")
    sign = "m" if p_dbm < 0 else "p"
    return f"det_{sign}{abs(round(p_dbm))}dbm_mv"


def function_figures(arguments):
    time, vectors = read_wrdata(data_file("function.dat"), ["out"])
    stop = time[-1] if arguments.stop is None else arguments.stop
    return {"gain_db": gain_db(time, vectors["out"], (arguments.start, stop), arguments.pin_dbm, arguments.freq)}


def gain_db(time, out, window, pin_dbm, frequency=1.2e9):
    start, stop = window
    return tone.transducer_gain_db(tone.tone_amplitude(time, out, frequency, start, stop), pin_dbm)


def compression_figures(arguments):
    """Gain at each level, and each level's gain less the gain at the first.

    The first two levels keep their plain names (compression_db is the second
    level's), so the compression bench reads as before.
    """
    levels = arguments.levels
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise ValueError("need at least two different levels")
    gains = {}
    for level in levels:
        time, vectors = read_wrdata(data_file(f"compression_{level}.dat"), ["out"])
        gains[level] = gain_db(time, vectors["out"], (time[-1] - arguments.span, time[-1]), -level)
    figures = {f"gain_{level}_db": gains[level] for level in levels}
    figures["compression_db"] = gains[levels[1]] - gains[levels[0]]
    for level in levels[2:]:
        figures[f"compression_{level}_db"] = gains[level] - gains[levels[0]]
    return figures


def two_tone_figures(arguments):
    time, vectors = read_wrdata(data_file("two_tone.dat"), ["out"])
    window = (time[-1] - arguments.window, time[-1])
    amplitudes = tone.two_tone_amplitudes(time, vectors["out"], *arguments.tones, *window)
    low, high = tone.iip3_sides_dbm(arguments.pin_dbm, amplitudes)
    tone_low, tone_high, product_low, product_high = (tone.output_dbm(amplitude) for amplitude in amplitudes)
    return {
        "iip3_dbm": min(low, high),
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "tone_low_dbm": tone_low,
        "tone_high_dbm": tone_high,
        "product_low_dbm": product_low,
        "product_high_dbm": product_high,
        "gain_low_db": tone_low - arguments.pin_dbm,
        "gain_high_db": tone_high - arguments.pin_dbm,
    }


def blocker_figures(arguments):
    # whole periods of the tone and blocker are whole periods of every mixing product
    tone.whole_cycles(arguments.span, arguments.freq, arguments.blocker_freq)
    time, vectors = read_wrdata(data_file("blocker_alone.dat"), ["out"])
    alone = span_gain_db(time, vectors["out"], arguments, time[-1])
    time, vectors = read_wrdata(data_file("blocker_blocked.dat"), ["out"])
    blocked = span_gain_db(time, vectors["out"], arguments, time[-1])
    earlier = span_gain_db(time, vectors["out"], arguments, time[-1] - arguments.span)
    return {
        "gain_alone_db": alone,
        "gain_blocked_db": blocked,
        "desense_db": alone - blocked,
        "blocked_drift_db": blocked - earlier,
    }


def span_gain_db(time, out, arguments, stop):
    return gain_db(time, out, (stop - arguments.span, stop), arguments.pin_dbm, arguments.freq)


def det_enable_figures(arguments):
    time, vectors = read_wrdata(data_file("det_enable.dat"), ["test", "det"])
    enable, settled = detector.enable_ns(
        time, vectors["test"], vectors["det"], arguments.freq, arguments.span, arguments.band_mv * 1e-3, arguments.drift_mv * 1e-3
    )
    return {"enable_ns": enable, "det_settled_mv": settled * 1e3}


def toggle_figures(arguments):
    time, vectors = read_wrdata(data_file("toggle.dat"), ["out", "det"])
    before = gain_db(time, vectors["out"], arguments.before, arguments.pin_dbm)
    after = gain_db(time, vectors["out"], arguments.after, arguments.pin_dbm)
    return {
        "gain_before_db": before,
        "gain_after_db": after,
        "gain_shift_db": after - before,
        "det_high_mv": detector.mean_level(time, vectors["det"], *arguments.det_high) * 1e3,
        "det_end_mv": detector.mean_level(time, vectors["det"], *arguments.det_end) * 1e3,
    }


def tone_current_bench_figures(arguments):
    time, vectors = read_wrdata(data_file("tone_current.dat"), tone_current.NAMES)
    return tone_current.tone_current_figures(time, vectors, arguments.freq, arguments.span)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure.post", description="figures from a bench's wrdata file in $SIGNOFF_DIR")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    benches.add_parser("sp", help="sp.dat: S-parameters").set_defaults(measure=sp_figures)
    benches.add_parser("noise", help="noise.dat: input-referred noise").set_defaults(measure=noise_figures)

    benches.add_parser("loop", help="loop.dat: loop gain at G").set_defaults(measure=loop_figures)

    bench = benches.add_parser("det", help="det.dat: detector steps")
    bench.add_argument("--first", type=float, default=1.0e-6, help="start of the first level (s)")
    bench.add_argument("--hold", type=float, default=450e-9, help="time each level is held (s)")
    bench.add_argument("--count", type=int, default=7, help="number of levels")
    bench.set_defaults(measure=det_figures)

    bench = benches.add_parser("det_transfer", help="det_transfer.dat: detector levels over a stepped tone")
    bench.add_argument("--first", type=float, default=1.0e-6, help="start of the first level (s)")
    bench.add_argument("--hold", type=float, default=450e-9, help="time each level is held (s)")
    bench.add_argument("--count", type=int, required=True, help="number of levels")
    bench.add_argument("--start-dbm", type=float, required=True, help="available source power of the first level (dBm)")
    bench.add_argument("--step-db", type=float, required=True, help="rise of the source power at each step (dB)")
    bench.set_defaults(measure=det_transfer_figures)

    bench = benches.add_parser("function", help="function.dat: tone at the load")
    bench.add_argument("--freq", type=float, default=1.2e9, help="tone frequency (Hz)")
    bench.add_argument("--pin-dbm", type=float, default=-40.0, help="available source power (dBm)")
    bench.add_argument("--start", type=float, required=True, help="start of the fit span (s)")
    bench.add_argument("--stop", type=float, default=None, help="end of the fit span (s), the last sample when left out")
    bench.set_defaults(measure=function_figures)

    bench = benches.add_parser("compression", help="compression_LEVEL.dat: tone at the load at -LEVEL dBm")
    bench.add_argument("--span", type=float, required=True, help="fit span at the end of each run (s)")
    bench.add_argument("--levels", type=int, nargs="+", default=[40, 27], help="available source powers, in dB below 1 mW, the reference first")
    bench.set_defaults(measure=compression_figures)

    bench = benches.add_parser("two_tone", help="two_tone.dat: two tones and their third-order products at the load")
    bench.add_argument("--tones", nargs=2, type=float, default=[1.2e9, 1.22e9], metavar=("F1", "F2"), help="tone frequencies (Hz)")
    bench.add_argument("--pin-dbm", type=float, default=-40.0, help="available source power of each tone (dBm)")
    bench.add_argument("--window", type=float, default=100e-9, help="fit span at the end of the run, whole beat periods (s)")
    bench.set_defaults(measure=two_tone_figures)

    bench = benches.add_parser("blocker", help="blocker_alone.dat, blocker_blocked.dat: a tone at the load without and with a blocker")
    bench.add_argument("--freq", type=float, default=1.2e9, help="tone frequency (Hz)")
    bench.add_argument("--pin-dbm", type=float, default=-60.0, help="available source power of the tone (dBm)")
    bench.add_argument("--blocker-freq", type=float, default=2.42e9, help="blocker frequency (Hz)")
    bench.add_argument("--span", type=float, default=100e-9, help="fit span at the end of each run, whole periods of every product (s)")
    bench.set_defaults(measure=blocker_figures)

    bench = benches.add_parser("det_enable", help="det_enable.dat: TEST and DET after TEST rises with a tone present")
    bench.add_argument("--freq", type=float, default=1.2e9, help="tone frequency (Hz)")
    bench.add_argument("--span", type=float, required=True, help="span at the end of the run that gives DET's settled value, whole tone periods (s)")
    bench.add_argument("--band-mv", type=float, default=0.9, help="half-width of the band about the settled value (mV)")
    bench.add_argument("--drift-mv", type=float, default=0.1, help="greatest difference between the halves of the settled span (mV)")
    bench.set_defaults(measure=det_enable_figures)

    bench = benches.add_parser("toggle", help="toggle.dat: tone at the load and DET around a TEST pulse")
    window = {"nargs": 2, "type": float, "required": True, "metavar": ("START", "STOP")}
    bench.add_argument("--before", **window, help="fit span before the pulse (s)")
    bench.add_argument("--after", **window, help="fit span after the pulse (s)")
    bench.add_argument("--det-high", **window, help="DET averaged late in the pulse (s)")
    bench.add_argument("--det-end", **window, help="DET averaged at the end (s)")
    bench.add_argument("--pin-dbm", type=float, default=-40.0, help="available source power (dBm)")
    bench.set_defaults(measure=toggle_figures)

    bench = benches.add_parser("tone_current", help="tone_current.dat: tone current in the output pair against its half-tail")
    bench.add_argument("--span", type=float, required=True, help="fit span at the end of the run (s)")
    bench.add_argument("--freq", type=float, default=1.2e9, help="tone frequency (Hz)")
    bench.set_defaults(measure=tone_current_bench_figures)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.measure(arguments)
    except ValueError as error:
        print(f"measure.post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    figures = {name: float(value) for name, value in figures.items()}
    bad = [name for name, value in figures.items() if math.isnan(value)]
    if bad:
        print(f"measure.post {arguments.bench}: no value for {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
