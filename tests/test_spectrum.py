import math

import numpy as np
import pytest

from ophel_sizer import resnoise, spectrum, spice
from ophel_sizer.spectrum import SpectrumError

KELVIN = 300.15   # ngspice's default 27 C


# SYNTHETIC RECORDS

def sine_record(periods=4, samples_per_period=256, harmonics=None, frequency=1e5, amplitude=5e-6):
    """A fundamental with given harmonics (order: fraction of the fundamental) on a fixed step,
    with the closing sample that repeats the first one's phase, as the thd deck writes it."""
    count = periods * samples_per_period
    time = np.arange(count + 1) / (samples_per_period * frequency)
    signal = amplitude * np.sin(2 * math.pi * frequency * time)
    for order, fraction in (harmonics or {}).items():
        signal += fraction * amplitude * np.sin(2 * math.pi * order * frequency * time + 0.3 * order)
    return time, signal


def write_record(folder, tag, time, signal, frequency, amplitude=5e-6):
    lines = ["time lp_a"] + [f"{t:.12e} {s:.12e}" for t, s in zip(time, signal)]
    (folder / f"{tag}.txt").write_text("\n".join(lines) + "\n")
    (folder / f"{tag}.meta").write_text(f"f_sig_hz = {frequency!r}\namplitude_a = {amplitude!r}\nthd_code = 8\n")


# COHERENT FFT

def test_one_percent_third_harmonic_is_minus_40_db():
    time, signal = sine_record(harmonics={3: 0.01})
    assert spectrum.coherent_thd_db(time, signal, 1e5) == pytest.approx(-40.0, abs=0.1)


def test_harmonics_add_in_power():
    time, signal = sine_record(harmonics={2: 0.006, 3: 0.008, 10: 1e-4})
    expected = 20 * math.log10(math.sqrt(0.006 ** 2 + 0.008 ** 2 + 1e-4 ** 2))
    assert spectrum.coherent_thd_db(time, signal, 1e5) == pytest.approx(expected, abs=0.01)


def test_eleventh_harmonic_is_left_out():
    time, signal = sine_record(periods=2, harmonics={3: 0.001, 11: 0.1})
    assert spectrum.coherent_thd_db(time, signal, 1e5) == pytest.approx(-60.0, abs=0.05)


def test_fractional_periods_are_refused():
    time, signal = sine_record(harmonics={3: 0.01})
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.coherent_thd_db(time, signal, 1.01e5)
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.coherent_thd_db(time[:-100], signal[:-100], 1e5)


def test_a_step_that_is_not_fixed_is_refused():
    time, signal = sine_record(harmonics={3: 0.01})
    time = time.copy()
    time[100] += 0.01 * (time[1] - time[0])
    with pytest.raises(SpectrumError, match="not fixed"):
        spectrum.coherent_thd_db(time, signal, 1e5)


def test_too_few_samples_for_the_tenth_harmonic_fail():
    time, signal = sine_record(periods=2, samples_per_period=16)
    with pytest.raises(SpectrumError, match="do not reach harmonic 10"):
        spectrum.coherent_thd_db(time, signal, 1e5)


def test_record_files_give_the_thd(tmp_path):
    time, signal = sine_record(harmonics={3: 0.01})
    write_record(tmp_path, "thd_1mhz", time, signal, 1e5)
    write_record(tmp_path, "thd_low", *sine_record(harmonics={2: 0.1}, frequency=5e4), 5e4)
    figures = spectrum.post_thd(tmp_path)
    assert figures["lp_thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["lp_thd_low_db"] == pytest.approx(-20.0, abs=0.1)


def test_missing_record_column_fails(tmp_path):
    time, signal = sine_record()
    write_record(tmp_path, "thd_1mhz", time, signal, 1e5)
    path = tmp_path / "thd_1mhz.txt"
    path.write_text(path.read_text().replace("time lp_a", "time lp_b", 1))
    with pytest.raises(SpectrumError, match="no column lp_a"):
        spectrum.record_thd_db(path, tmp_path / "thd_1mhz.meta", "lp_a")


@pytest.mark.parametrize("bad, message", [("1.0e-6 nan", "not a finite number"),
                                          ("1.0e-6 4.2e-6x", "not a number"),
                                          ("1.0e-6", "1 fields under 2")])
def test_garbled_record_line_fails(tmp_path, bad, message):
    time, signal = sine_record()
    write_record(tmp_path, "thd_1mhz", time, signal, 1e5)
    path = tmp_path / "thd_1mhz.txt"
    lines = path.read_text().splitlines()
    lines[50] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError, match=message):
        spectrum.record_thd_db(path, tmp_path / "thd_1mhz.meta", "lp_a")


def test_missing_record_or_frequency_fails(tmp_path):
    time, signal = sine_record()
    write_record(tmp_path, "thd_1mhz", time, signal, 1e5)
    with pytest.raises(SpectrumError, match="no such file"):
        spectrum.post_thd(tmp_path)   # thd_low was never written
    (tmp_path / "thd_1mhz.meta").write_text("amplitude_a = 5e-06\n")
    with pytest.raises(SpectrumError, match="no value for f_sig_hz"):
        spectrum.record_thd_db(tmp_path / "thd_1mhz.txt", tmp_path / "thd_1mhz.meta", "lp_a")


def test_post_script_fails_with_an_error_line(tmp_path, capsys):
    assert spectrum.main(["thd", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error: ")
    assert spectrum.main(["fft", str(tmp_path)]) == 2


# 1 % SEARCH

def test_level_on_a_rising_curve():
    # THD rises 6 dB for each doubling: -46 dB at 4 uA, so -40 dB at 8 uA.
    points = [(4e-6 * 2 ** (n / 4), -46 + 6 * n / 4) for n in range(0, 12, 2)]
    assert spectrum.level_at_thd(points) == pytest.approx(8e-6, rel=1e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_level_between_two_points_in_either_order(order):
    points = [(10e-6, -41.0), (20e-6, -37.0)]
    if order == "falling":
        points.reverse()
    expected = 10 ** (math.log10(10e-6) + 0.25 * math.log10(2))
    assert spectrum.level_at_thd(points) == pytest.approx(expected, rel=1e-9)


def test_level_is_the_first_crossing():
    points = [(4e-6, -50.0), (8e-6, -39.0), (16e-6, -41.0), (32e-6, -30.0)]
    assert spectrum.level_at_thd(points) < 8e-6


def test_curve_that_never_reaches_one_percent_fails():
    with pytest.raises(SpectrumError, match="stays below -40 dB"):
        spectrum.level_at_thd([(4e-6, -60.0), (8e-6, -50.0), (16e-6, -40.01)])


def test_curve_above_one_percent_at_the_start_fails():
    with pytest.raises(SpectrumError, match="does not bracket"):
        spectrum.level_at_thd([(4e-6, -39.99), (8e-6, -30.0)])


# DYNAMIC RANGE

def test_dynamic_range_by_hand():
    # 20 uA peak is 14.142 uA rms; over 21.16 nA rms that is 668.4, or 56.50 dB.
    assert spectrum.dynamic_range_db(20e-6, 21.16e-9) == pytest.approx(56.50, abs=0.01)


def noise_files(folder, density=2e-12, low=1e5, high=2e6, points=200):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    lines = ["frequency inoise_spectrum onoise_spectrum"] + [f"{f:.12e} {density:.12e} {density:.12e}"
                                                            for f in frequency]
    (folder / "noise_spectrum.txt").write_text("\n".join(lines) + "\n")
    total = density * math.sqrt(high - low)
    (folder / "noise_totals.txt").write_text(
        f"inoise_total = {total!r}\nonoise_total = {total!r}\n"
        f"onoise_total.m.xdut.xcf1.xmnd1.msky130_fd_pr__nfet_01v8 = {total!r}\n")
    return total


def test_dynamic_range_from_the_printed_level_and_noise(tmp_path):
    noise = noise_files(tmp_path)
    for step, thd in zip((0, 2, 4), (-50.0, -42.0, -38.0)):
        amplitude = 4e-6 * 2 ** (step / 4)
        harmonic = 10 ** (thd / 20)
        write_record(tmp_path, f"dr_{step}", *sine_record(harmonics={3: harmonic}, amplitude=amplitude), 1e5,
                     amplitude=amplitude)
    figures = spectrum.post_dr(tmp_path)
    level = figures["level_1pct_ua"] * 1e-6
    assert 4e-6 * 2 ** 0.5 < level < 8e-6
    by_hand = 20 * math.log10(level / math.sqrt(2) / (figures["noise_rms_na"] * 1e-9))
    assert figures["dr_db"] == pytest.approx(by_hand, abs=1e-6)
    assert figures["noise_rms_na"] == pytest.approx(noise * 1e9, rel=1e-3)


def test_dynamic_range_without_records_fails(tmp_path):
    noise_files(tmp_path)
    with pytest.raises(SpectrumError, match="no amplitude records"):
        spectrum.post_dr(tmp_path)


# NOISE INTEGRAL

def test_integral_of_a_flat_density():
    frequency = np.logspace(5, 7, 11)
    assert spectrum.integrate_density(frequency, np.full(11, 3e-12), 2e5, 4e6) == pytest.approx(
        3e-12 * math.sqrt(3.8e6), rel=1e-9)


def test_integral_of_a_power_law_is_exact():
    # Density falling as 1/f: the power is 1/f^2, whose integral from a to b is 1/a - 1/b.
    frequency = np.logspace(4, 6, 5)
    density = 1e-6 / frequency
    assert spectrum.integrate_density(frequency, density) == pytest.approx(
        math.sqrt(1e-12 * (1 / 1e4 - 1 / 1e6)), rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(SpectrumError, match="not inside the sweep"):
        spectrum.integrate_density([1e5, 1e6], [1e-12, 1e-12], 5e4, 1e6)


def test_unsorted_or_empty_density_fails():
    with pytest.raises(SpectrumError, match="positive and rising"):
        spectrum.integrate_density([1e6, 1e5], [1e-12, 1e-12])
    with pytest.raises(SpectrumError, match="not positive"):
        spectrum.integrate_density([1e5, 1e6], [1e-12, 0.0])


RC_DECK = """* rc noise: 1 kohm and 1 nF, the input current into the node
iin 0 n 0 ac 1
r1 n 0 1k
c1 n 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12
noise v(n) iin dec 200 1e4 1e6 1
print all > noise_totals.txt
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
echo ophel-sizer: deck done
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    spice.run(RC_DECK, folder, name="rc")
    return folder


def test_integral_agrees_with_ngspice_total(rc_noise):
    frequency, density = spectrum.read_columns(rc_noise / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    totals = spectrum.read_values(rc_noise / "noise_totals.txt", ["inoise_total"])
    own = spectrum.integrate_density(frequency, density)
    assert own == pytest.approx(totals["inoise_total"], rel=spectrum.NOISE_AGREEMENT)


def test_output_integral_against_the_rc_by_hand(rc_noise):
    # 4kTR through a single pole at 159.2 kHz: 4kTR fc (atan(f2/fc) - atan(f1/fc)).
    frequency, density = spectrum.read_columns(rc_noise / "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    by_hand = math.sqrt(4 * spectrum.BOLTZMANN * KELVIN * 1e3 * corner
                        * (math.atan(1e6 / corner) - math.atan(1e4 / corner)))
    assert spectrum.integrate_density(frequency, density) == pytest.approx(by_hand, rel=0.005)


def test_input_density_of_the_resistor_is_4kt_over_r(rc_noise):
    _, density = spectrum.read_columns(rc_noise / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    assert density[0] == pytest.approx(spectrum.resistor_noise_density(1e3, KELVIN), rel=1e-3)


def test_ngspice_total_outside_the_agreement_fails(tmp_path):
    total = noise_files(tmp_path)
    path = tmp_path / "noise_totals.txt"
    path.write_text(path.read_text().replace(f"inoise_total = {total!r}", f"inoise_total = {1.03 * total!r}", 1))
    with pytest.raises(SpectrumError, match="differ by more than 2%"):
        spectrum.post_noise(tmp_path)


def test_garbled_noise_totals_fail(tmp_path):
    noise_files(tmp_path)
    path = tmp_path / "noise_totals.txt"
    path.write_text(path.read_text().replace("inoise_total = ", "inoise_total = 1.03 * ", 1))
    with pytest.raises(SpectrumError, match="not a name = value line"):
        spectrum.post_noise(tmp_path)
    path.write_text("onoise_total = 1e-9\n")
    with pytest.raises(SpectrumError, match="no value for inoise_total"):
        spectrum.post_noise(tmp_path)


# ADDED BODY NOISE OF A RES_XHIGH_PO

RESISTOR_DECK = """* one res_xhigh_po with its added body noise, 1 uA DC into it
{lib}
.param mc_mm_switch=0
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
{sources}
iin 0 a dc 1u ac 1
.control
set num_threads=1
op
let r_ohm = v(a) / 1e-6
print r_ohm
noise v(a) iin lin 3 1e5 3e5 1
setplot previous
let in_density = inoise_spectrum[0]
print in_density
echo ophel-sizer: deck done
.endc
.end
"""


def test_added_noise_of_one_resistor_is_4kt_over_r(tmp_path):
    kit = spice.find_kit()
    sources = resnoise.source_lines([{"name": "xr", "a": "a", "b": "0", "l": 10.0}])
    deck = RESISTOR_DECK.format(lib=kit.lib_line("tt"), sources="\n".join(sources))
    result = spice.run(deck, tmp_path, name="resistor", values=["r_ohm", "in_density"], kit=kit)
    ohms = result.values["r_ohm"]
    assert 20e3 < ohms < 200e3
    assert result.values["in_density"] == pytest.approx(spectrum.resistor_noise_density(ohms, KELVIN), rel=0.02)


# DEVICE GROUPS

def test_parts_of_a_device_are_not_counted_twice():
    values = {"onoise_total": 5.0,
              "onoise_total.m.xdut.xcf1.xmnd1.msky130_fd_pr__nfet_01v8": 3.0,
              "onoise_total.m.xdut.xcf1.xmnd1.msky130_fd_pr__nfet_01v8.id": 2.9,
              "onoise_total.m.xdut.xcf1.xmnd1.msky130_fd_pr__nfet_01v8.1overf": 0.8,
              "onoise_total_rnz_xdut_xcf1_xrd1": 4.0}
    devices = spectrum.device_totals(values)
    assert sorted(devices) == ["m.xdut.xcf1.xmnd1.msky130_fd_pr__nfet_01v8", "rnz_xdut_xcf1_xrd1"]


def test_device_totals_that_do_not_add_up_fail():
    with pytest.raises(SpectrumError, match="add up to"):
        spectrum.device_totals({"onoise_total": 5.2, "onoise_total.m.xdut.xcf1.xma.m0": 3.0,
                                "onoise_total.m.xdut.xcf1.xmb.m0": 4.0})


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_group_shares_in_both_orders(first, second):
    shares = spectrum.group_shares({"m.xdut.xcf1.xmnd1.m0": first, "m.xdut.xcf2.xmin1.m0": second})
    assert shares["mirror"] == pytest.approx(100 * first ** 2 / 25)
    assert shares["follower"] == pytest.approx(100 * second ** 2 / 25)
    assert shares["pair"] == 0


def test_added_resistor_noise_joins_its_group():
    assert spectrum.device_group("rnz_xdut_xcf1_xrd12") == "degeneration"
    assert spectrum.device_group("rnz_xdut_xrdv3") == "references"


def test_device_of_no_group_fails():
    with pytest.raises(SpectrumError, match="belongs to no device group"):
        spectrum.device_group("m.xdut.xcf1.xmzz.m0")
    with pytest.raises(SpectrumError, match="no instance name"):
        spectrum.device_group("r.xdut")
