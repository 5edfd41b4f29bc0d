"""Codes for the PRBS run: the taps from the pulse response, and the receiver's codes."""
from decks import THRESHOLD_LSB, UI, default_codes, signed_code


def choose_codes(found, delays):
    """Zero-forcing taps, thresholds at 0 and +-2/3 of the outer level, and the delay code that samples the main cursor."""
    codes = default_codes()
    weight1 = found["h1"] / found["h0"]
    codes["post1"] = max(0, min(15, round(32 * weight1)))
    weight1 = codes["post1"] / 32
    weight2 = (found["h2"] - weight1 * found["h1"]) / found["h0"]
    codes["post2"] = max(0, min(7, round(32 * weight2)))
    outer = 3 * (found["h0"] - weight1 * found["hm1"])
    for phase in range(4):
        volts = [-2 / 3 * outer, 0.0, 2 / 3 * outer]
        codes["threshold_volts"][phase] = volts
        codes["threshold"][phase] = [signed_code(round(value / THRESHOLD_LSB), 7) for value in volts]

    # the sample must move by (UI - t_0) modulo one UI; take the code nearest the middle of the line that does it
    wanted = (UI - found["t0"]) % UI
    best = None
    for code, delay in enumerate(delays):
        error = (delay - delays[0] - wanted + UI / 2) % UI - UI / 2
        score = abs(error) * 1e12 + 0.01 * abs(code - 64)
        if best is None or score < best[0]:
            best = (score, code)
    codes["delay"] = best[1]
    return codes


