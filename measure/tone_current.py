from measure import detector, tone

NAMES = ["m3", "m4", "tail", "out_pin"]


def tone_current_figures(time, vectors, frequency, span):
    """Tone current of each pair device and at OUT, and M3's against its half-tail.

    Amplitudes are peak values over the last whole cycles of the span, and the
    half-tail is half the tail's mean over the same span.
    """
    if not span > 0:
        raise ValueError("span must be positive")
    stop = time[-1]
    start = stop - span
    amplitude = {name: tone.tone_amplitude(time, vectors[name], frequency, start, stop) for name in ("m3", "m4", "out_pin")}
    half_tail = detector.mean_level(time, vectors["tail"], start, stop) / 2
    if not half_tail > 0:
        raise ValueError("the tail carries no current")
    return {
        "m3_tone_ma": amplitude["m3"] * 1e3,
        "m4_tone_ma": amplitude["m4"] * 1e3,
        "out_tone_ma": amplitude["out_pin"] * 1e3,
        "half_tail_ma": half_tail * 1e3,
        "m3_share": amplitude["m3"] / half_tail,
    }

