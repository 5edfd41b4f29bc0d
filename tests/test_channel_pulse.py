import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "common"))
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.sp"
BENCH = ROOT / "benches" / "channel.sp"

PULSE_WIDTH = 40e-12
# the 5 ps edges put the pulse spectrum's first zero at the top of the sweep
PULSE_EDGE = 5e-12
PULSE_START = 20e-12
SWEEP_STEP_HZ = 100e6
SWEEP_STOP_HZ = 200e9
TRAN_STOP = 2e-9
TRAN_STEP = 0.1e-12

PEAK_TOLERANCE = 0.03
PEAK_TIME_TOLERANCE = 2e-12
RMS_TOLERANCE = 0.02


def pulse_spectrum(freqs, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    """Spectrum of a unit trapezoid, width between its 50% points, first edge starting at start."""
    centre = start + edge + (width - edge) / 2
    return width * np.sinc(freqs * width) * np.sinc(freqs * edge) * np.exp(-2j * np.pi * freqs * centre)


def trapezoid(times, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    rise = np.clip((times - start) / edge, 0, 1)
    fall = np.clip((times - start - width) / edge, 0, 1)
    return rise - fall


def inverse_response(freqs, transfer, oversample=16):
    """Time response of transfer times the pulse spectrum, from a uniform one-sided grid from 0 Hz."""
    freqs = np.asarray(freqs, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freqs.ndim != 1 or freqs.size < 16 or freqs.shape != transfer.shape:
        raise ValueError("frequency grid and transfer must be equal one-dimensional arrays")
    step = freqs[1] - freqs[0]
    if freqs[0] != 0 or not np.allclose(np.diff(freqs), step, rtol=1e-6, atol=0):
        raise ValueError("the frequency grid must be uniform and start at 0 Hz")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds a value that is not finite")
    spectrum = transfer * pulse_spectrum(freqs)
    spectrum[0] = spectrum[0].real
    points = 2 * (freqs.size - 1) * oversample
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:freqs.size] = spectrum
    waveform = np.fft.irfft(padded, points) * points * step
    times = np.arange(points) / (points * step)
    return times, waveform


def compare(times, measured, reference):
    """Peak ratio, peak time shift and RMS error, the last relative to the reference peak."""
    times = np.asarray(times, dtype=float)
    measured = np.asarray(measured, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if times.ndim != 1 or times.size < 3 or measured.shape != times.shape or reference.shape != times.shape:
        raise ValueError("times and waveforms must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(reference))):
        raise ValueError("a waveform holds a value that is not finite")
    peak = reference.max()
    if peak <= 0.5 * np.max(np.abs(reference)):
        raise ValueError("the reference's largest excursion is not a positive peak")
    return {
        "peak_ratio": measured.max() / peak,
        "peak_shift": times[np.argmax(measured)] - times[np.argmax(reference)],
        "rms": np.sqrt(np.mean((measured - reference) ** 2)) / peak,
    }


def misses(result):
    found = []
    if abs(result["peak_ratio"] - 1) > PEAK_TOLERANCE:
        found.append(f"peak ratio {result['peak_ratio']:.4f}")
    if abs(result["peak_shift"]) > PEAK_TIME_TOLERANCE:
        found.append(f"peak shift {result['peak_shift'] * 1e12:.2f} ps")
    if result["rms"] > RMS_TOLERANCE:
        found.append(f"rms error {result['rms']:.4f} of the peak")
    return found


def read_columns(path, columns):
    """Rows of a wrdata file, every row with exactly `columns` numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path.name} line {number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path.name} line {number}: not a number: {line.strip()}") from None
    if not rows:
        raise ValueError(f"{path.name} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return data


def read_transfer(path):
    data = read_columns(path, 4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{pathlib.Path(path).name}: the two frequency columns differ")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def read_waveform(path):
    data = read_columns(path, 2)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{pathlib.Path(path).name}: time does not increase")
    return data[:, 0], data[:, 1]


def run_ngspice(folder, name, text, done):
    """Run one deck in folder through the benches' runner, which fails on any run that does not finish."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(text)
    return ngspice.run(folder, name, done)


PAIR_DECK = """{title}
.include {channel}
.option indverbosity=1
Vp sp 0 {source_p}
Vn sn 0 {source_n}
Rp sp p 50
Rn sn n 50
Xchannel p n p_far n_far 0 chan_pair
Rpf p_far 0 50
Rnf n_far 0 50
.control
{analysis}
let far = v(p_far)-v(n_far)
{write}
echo pair deck done
.endc
.end
"""


def pair_decks():
    points = round(SWEEP_STOP_HZ / SWEEP_STEP_HZ) + 1
    ac = PAIR_DECK.format(title="chan_pair transfer", channel=CHANNEL,
                          source_p="dc 0 ac 0.5", source_n="dc 0 ac 0.5 180",
                          analysis=f"ac lin {points} 0 {SWEEP_STOP_HZ:g}",
                          write="wrdata transfer.txt real(far) imag(far)")
    plateau = PULSE_WIDTH - PULSE_EDGE
    pulse = f"{PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {plateau:g} 1"
    tran = PAIR_DECK.format(title="chan_pair pulse response", channel=CHANNEL,
                            source_p=f"pulse(0 0.5 {pulse})", source_n=f"pulse(0 -0.5 {pulse})",
                            analysis=f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
                            write="wrdata pulse.txt far")
    return ac, tran


def first_order(times, corner_hz, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    """Closed-form response of a first-order low-pass to the trapezoid."""
    tau = 1 / (2 * np.pi * corner_hz)

    def ramp(shift):
        t = np.clip(times - shift, 0, None)
        return (t - tau * (1 - np.exp(-t / tau))) / edge

    return ramp(start) - ramp(start + edge) - ramp(start + width) + ramp(start + width + edge)


class ComparisonHelpers(unittest.TestCase):
    freqs = np.arange(2001) * SWEEP_STEP_HZ

    def window(self, times, *waveforms):
        keep = times < TRAN_STOP
        return (times[keep],) + tuple(w[keep] for w in waveforms)

    def test_pure_delay_gives_the_shifted_pulse(self):
        delay = 100e-12
        times, waveform = inverse_response(self.freqs, np.exp(-2j * np.pi * self.freqs * delay))
        times, waveform = self.window(times, waveform)
        expected = trapezoid(times - delay)
        # the spectrum stops at 200 GHz, which leaves about 5% of ripple at the corners
        self.assertLess(np.max(np.abs(waveform - expected)), 0.06)
        self.assertLess(compare(times, waveform, expected)["rms"], 0.005)
        # the flat top has no single peak, so the delay is read at the rising edge's half height
        rising = times[np.argmax(waveform > 0.5)]
        self.assertAlmostEqual(rising, delay + PULSE_START + PULSE_EDGE / 2, delta=0.3e-12)

    def test_first_order_low_pass_matches_closed_form(self):
        corner = 10e9
        times, waveform = inverse_response(self.freqs, 1 / (1 + 1j * self.freqs / corner))
        times, waveform = self.window(times, waveform)
        expected = first_order(times, corner)
        result = compare(times, waveform, expected)
        self.assertAlmostEqual(result["peak_ratio"], 1, delta=0.005)
        self.assertLess(abs(result["peak_shift"]), 0.5e-12)
        self.assertLess(result["rms"], 0.005)
        # a 40 ps rectangle through a 15.9 ps time constant peaks at 1 - exp(-40/15.9) = 0.919,
        # and the 5 ps edges take a little off that
        self.assertAlmostEqual(expected.max(), 0.91, delta=0.015)

    def reference(self):
        times = np.arange(0, 1e-9, 0.1e-12)
        return times, first_order(times, 10e9)

    def test_factor_of_two_is_caught(self):
        times, expected = self.reference()
        self.assertTrue(misses(compare(times, 2 * expected, expected)))
        self.assertTrue(misses(compare(times, 0.5 * expected, expected)))

    def test_swapped_sign_is_caught(self):
        times, expected = self.reference()
        self.assertTrue(misses(compare(times, -expected, expected)))

    def test_late_or_early_pulse_is_caught(self):
        times, expected = self.reference()
        late = first_order(times, 10e9, start=PULSE_START + 5e-12)
        early = first_order(times, 10e9, start=PULSE_START - 5e-12)
        self.assertTrue(any("shift" in miss for miss in misses(compare(times, late, expected))))
        self.assertTrue(any("shift" in miss for miss in misses(compare(times, early, expected))))

    def test_bad_inputs_raise(self):
        times, expected = self.reference()
        with self.assertRaises(ValueError):
            compare(times, expected[:-1], expected)
        with self.assertRaises(ValueError):
            compare(times, np.where(times > 5e-10, np.nan, expected), expected)
        with self.assertRaises(ValueError):
            compare(times, expected, -expected)
        with self.assertRaises(ValueError):
            inverse_response(self.freqs[1:], np.ones(self.freqs.size - 1))
        with self.assertRaises(ValueError):
            inverse_response(self.freqs ** 1.01, np.ones(self.freqs.size))

    def test_missing_or_garbled_files_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            with self.assertRaises(FileNotFoundError):
                read_waveform(folder / "absent.txt")
            (folder / "empty.txt").write_text("\n")
            with self.assertRaises(ValueError):
                read_waveform(folder / "empty.txt")
            (folder / "garbled.txt").write_text(" 0.0 1.0\n 1e-12 x.5\n")
            with self.assertRaises(ValueError):
                read_waveform(folder / "garbled.txt")
            (folder / "short.txt").write_text(" 0.0 1.0 0.0 0.0\n 1e8 0.9\n")
            with self.assertRaises(ValueError):
                read_transfer(folder / "short.txt")
            (folder / "shifted.txt").write_text(" 0.0 1.0 0.0 0.0\n 1e8 0.9 2e8 0.1\n")
            with self.assertRaises(ValueError):
                read_transfer(folder / "shifted.txt")
            (folder / "backwards.txt").write_text(" 0.0 1.0\n 2e-12 0.5\n 1e-12 0.2\n")
            with self.assertRaises(ValueError):
                read_waveform(folder / "backwards.txt")

    def test_failed_ngspice_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.NgspiceError):
                run_ngspice(folder, "broken.sp", "broken deck\nXmissing a b absent_cell\n.tran 1p 10p\n.end\n",
                            "pair deck done")


class PulseResponse(unittest.TestCase):
    def test_transient_matches_inverse_fft_of_s21(self):
        self.assertTrue(CHANNEL.is_file(), f"{CHANNEL} is missing")
        ac, tran = pair_decks()
        with tempfile.TemporaryDirectory() as folder:
            run_ngspice(folder, "transfer.sp", ac, "pair deck done")
            run_ngspice(folder, "pulse.sp", tran, "pair deck done")
            freqs, transfer = read_transfer(pathlib.Path(folder) / "transfer.txt")
            tran_times, tran_wave = read_waveform(pathlib.Path(folder) / "pulse.txt")

        self.assertEqual(freqs.size, round(SWEEP_STOP_HZ / SWEEP_STEP_HZ) + 1)
        self.assertAlmostEqual(tran_times[-1], TRAN_STOP, delta=TRAN_STEP)
        ref_times, ref_wave = inverse_response(freqs, transfer)
        keep = ref_times <= tran_times[-1]
        times = ref_times[keep]
        measured = np.interp(times, tran_times, tran_wave)
        result = compare(times, measured, ref_wave[keep])
        self.assertEqual(misses(result), [], result)


STUB_LANE = """.subckt chan_lane a1p a1n vp vn a2p a2n a1p_far a1n_far vp_far vn_far a2p_far a2n_far ref
R1p a1p a1p_far 100
R1n a1n a1n_far 100
R2p a2p a2p_far 100
R2n a2n a2n_far 100
Rvp vp xp 100
Rvn vn xn 100
E1p vp_far yp a1p a1n {first}
E1n vn_far yn a1p a1n {minus_first}
E2p yp xp a2p a2n {second}
E2n yn xn a2p a2n {minus_second}
.ends
"""

STUB_TERM = """.subckt {name} p n vdd vss
Rp vdd p 50
Rn vdd n 50
Cp p vss {cap_p}f
Cn n vss {cap_n}f
.ends
"""


def bench_with_stubs(first=0.04, second=0.02, caps=(150, 150, 150, 150)):
    """The bench's own lines around stand-ins whose figures are known in closed form."""
    lines = BENCH.read_text().splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    if len(includes) != 1 or "channel/channel.sp" not in includes[0]:
        raise ValueError(f"the bench should include the channel once, found {includes}")
    body = [line for line in lines[1:] if line not in includes]
    stubs = [STUB_LANE.format(first=first, minus_first=-first, second=second, minus_second=-second),
             STUB_TERM.format(name="tx_term", cap_p=caps[0], cap_n=caps[1]),
             STUB_TERM.format(name="rx_term", cap_p=caps[2], cap_n=caps[3]),
             ".param vdd=0.7"]
    return "\n".join([lines[0]] + stubs + body) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("loss_db", "fext_db", "pad_cap_ff"):
            name = parts[0].strip()
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(parts[1])
    return found


class BenchMeasurement(unittest.TestCase):
    # stand-in: 100 ohm in each victim arm gives S21 = 100/200; a neighbour with gain g on its
    # near-end difference (0.75 V) reaches the victim's far end as 2 * 0.75 * g * 50/200 per side
    loss = -20 * np.log10(0.5)

    def fext(self, gain):
        return 20 * np.log10(0.75 * gain)

    def run_bench(self, **stubs):
        with tempfile.TemporaryDirectory() as folder:
            log = run_ngspice(folder, "bench.sp", bench_with_stubs(**stubs), "pad_cap_ff")
        found = figures(log)
        self.assertEqual(sorted(found), ["fext_db", "loss_db", "pad_cap_ff"], log[-2000:])
        return found

    def test_loss_known_answer(self):
        self.assertAlmostEqual(self.run_bench()["loss_db"], self.loss, delta=0.01)

    def test_worse_neighbour_in_both_orders(self):
        for first, second in ((0.04, 0.02), (0.02, 0.04)):
            found = self.run_bench(first=first, second=second)
            self.assertAlmostEqual(found["fext_db"], self.fext(0.04), delta=0.01, msg=(first, second))
            self.assertAlmostEqual(found["loss_db"], self.loss, delta=0.01)

    def test_smallest_pad_in_every_position(self):
        for place in range(4):
            caps = [150, 160, 170, 180]
            caps[place] = 140
            found = self.run_bench(caps=tuple(caps))
            self.assertAlmostEqual(found["pad_cap_ff"], 140, delta=0.01, msg=caps)

    def test_missing_channel_fails(self):
        text = bench_with_stubs().replace(".subckt chan_lane", ".subckt other_lane")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.NgspiceError):
                run_ngspice(folder, "bench.sp", text, "pad_cap_ff")


if __name__ == "__main__":
    unittest.main()
