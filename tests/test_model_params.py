import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = model_params.PERIOD
OMEGA = 2 * math.pi * model_params.F_RATED


# ADMITTANCE ALGEBRA
def pierce(gm, c_in=12e-12, c_out=18e-12, c_between=3.2e-12, r_feedback=1e6):
    """Admittance matrix of a pi network with gm from XIN to XOUT and a feedback resistor."""
    jw = 1j * OMEGA
    between = jw * c_between + 1 / r_feedback
    return np.array([[jw * c_in + between, -between], [gm - between, jw * c_out + between]])


def test_between_pins_known_answer():
    # The classic Pierce result: Rn = gm / (w^2 C1 C2), 1/(w C1) at XIN, and the series capacitance.
    gm, c_in, c_out = 4e-3, 12e-12, 18e-12
    impedance, xin = model_params.between_pins(pierce(gm, c_in, c_out, 0.0, 1e30))
    assert -impedance.real == pytest.approx(gm / (OMEGA ** 2 * c_in * c_out), rel=1e-9)
    assert -1 / (OMEGA * impedance.imag) == pytest.approx(c_in * c_out / (c_in + c_out), rel=1e-9)
    assert abs(xin) == pytest.approx(1 / (OMEGA * c_in), rel=1e-9)


def test_between_pins_tells_the_pins_and_the_sign_apart():
    # With the pins swapped, gm drives XIN from XOUT and XIN carries 18 pF.
    gm, c_in, c_out = 4e-3, 12e-12, 18e-12
    _, swapped_xin = model_params.between_pins(pierce(gm, c_in, c_out, 0.0, 1e30)[::-1, ::-1])
    assert abs(swapped_xin) == pytest.approx(abs(gm + 1j * OMEGA * c_in) / (OMEGA ** 2 * c_in * c_out), rel=1e-9)
    impedance, _ = model_params.between_pins(pierce(gm))
    negative, _ = model_params.between_pins(pierce(-gm))
    assert -negative.real < 0 < -impedance.real
    single, _ = model_params.between_pins(pierce(gm, c_in, c_out, 0.0, 1e30))
    double, _ = model_params.between_pins(pierce(2 * gm, c_in, c_out, 0.0, 1e30))
    assert -double.real == pytest.approx(2 * -single.real, rel=1e-9)


def test_singular_matrix_fails():
    with pytest.raises(model_params.ParamsError, match="singular"):
        model_params.between_pins(np.ones((2, 2), dtype=complex))


# LOAD ARRAY
def array_admittance(code):
    """A load array whose bits interact: each set bit adds its step and 1 fF for every other set bit."""
    jw = 1j * OMEGA
    count = bin(code).count("1")
    return jw * 9.7e-12 + 5e-6 + sum(jw * 70e-15 * 2 ** bit + 2e-7 * bit for bit in range(8) if code >> bit & 1) + jw * 1e-15 * count * max(count - 1, 0)


def bank_log(skip=None, extra="", change=None):
    lines = []
    for code in range(256):
        if code == skip:
            continue
        value = array_admittance(code) if change is None else change(code, array_admittance(code))
        lines.append(f"bank {code} {value.real:.9g} {value.imag:.9g}")
    return "\n".join(lines) + "\n" + extra


def test_bank_known_answer():
    bank = model_params.parse_bank("ngspice noise\n" + bank_log())
    assert len(bank) == 256
    assert bank[0] == pytest.approx(array_admittance(0), rel=1e-8)
    assert bank[255] == pytest.approx(array_admittance(255), rel=1e-8)
    assert bank[85].imag > bank[84].imag


@pytest.mark.parametrize("log, words", [
    (bank_log(skip=200), "missing from the array table"),
    (bank_log(extra="bank 7 1e-6 1e-3\n"), "twice"),
    (bank_log().replace("bank 9 ", "bank 9 x"), "unparsed line"),
    (bank_log(change=lambda code, value: value.conjugate() if code == 64 else value), "not capacitive"),
    (bank_log().replace("bank 13 ", "bank 13 nan ", 1), "unparsed line"),
])
def test_bad_bank_fails(log, words):
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.parse_bank(log)


# CODE TABLE
ANCHORS = (0, 32, 64, 96, 128, 160, 192, 224, 255)


def core_at(code):
    """Core admittance matrix, linear in code, so that interpolation between anchors is exact."""
    return pierce(1.5e-3 + code * 4e-6, c_in=2.5e-12, c_out=3.0e-12)


def macro_at(code):
    return core_at(code) + np.diag([array_admittance(code)] * 2)


def anchor_gate(code):
    return 0.88 - code * 5e-5


def anchor_isupply(code):
    return 1.6e-4 + code * 2e-7


def matrix_words(admittance):
    return " ".join(f"{value.real:.9g} {value.imag:.9g}" for value in admittance.flatten())


def codes_log(anchors=ANCHORS, skip_matrix=None, check=(127, 128), check_shift=0.0, rn_shift=0.0, extra="", steal="1.5e-4"):
    lines = [f"full_steal isupply {steal}"]
    for code in anchors:
        impedance, _ = model_params.between_pins(macro_at(code))
        lines.append(f"anchor {code} gate {anchor_gate(code):.6g} rn {-impedance.real + rn_shift:.6g} isupply {anchor_isupply(code):.6g} searches 1")
        if code != skip_matrix:
            lines.append(f"admittance {code} {matrix_words(macro_at(code))}")
    code, anchor = check
    impedance, xin = model_params.between_pins(core_at(anchor) + np.diag([array_admittance(code)] * 2))
    lines.append(f"check {code} anchor {anchor} rn {-impedance.real + check_shift:.6g} reactance {impedance.imag:.6g} xin {abs(xin):.6g}")
    return "\n".join(lines) + "\n" + extra


def bank_table():
    return [array_admittance(code) for code in range(256)]


def test_code_table_known_answer():
    anchors, check, steal = model_params.parse_codes("ngspice noise\n" + codes_log())
    rows = model_params.code_rows(anchors, check, bank_table())
    table = model_params.code_table(rows, steal)
    for code in (0, 1, 77, 128, 200, 255):
        impedance, xin = model_params.between_pins(macro_at(code))
        assert table["rn_code"][code] == pytest.approx(-impedance.real, rel=1e-5)
        assert table["ctot"][code] == pytest.approx(-1 / (OMEGA * impedance.imag), rel=1e-6)
        assert table["xin_gain"][code] == pytest.approx(abs(xin), rel=1e-6)
    assert table["vg_code"][100] == pytest.approx(anchor_gate(100), abs=1e-6)
    assert table["icore_code"][100] == pytest.approx((anchor_isupply(100) - 1.5e-4) * 30 / 31, rel=1e-5)
    assert [anchor[0] for anchor in anchors] == list(ANCHORS)


def test_code_table_adds_the_arrays_of_each_code():
    # Interpolating the macro's matrix instead of the core's would miss the arrays' interaction.
    anchors, check, steal = model_params.parse_codes(codes_log())
    table = model_params.code_table(model_params.code_rows(anchors, check, bank_table()), steal)
    impedance, _ = model_params.between_pins(macro_at(31))
    interpolated = macro_at(0) + 31 / 32 * (macro_at(32) - macro_at(0))
    wrong, _ = model_params.between_pins(interpolated)
    assert table["ctot"][31] == pytest.approx(-1 / (OMEGA * impedance.imag), rel=1e-6)
    assert abs(-1 / (OMEGA * wrong.imag) / table["ctot"][31] - 1) > 1e-4


def test_pulling_falls_with_capacitance():
    assert model_params.pulling_ppm(10e-12) > model_params.pulling_ppm(20e-12)
    assert model_params.pulling_ppm(13.2e-12) == pytest.approx(0.0, abs=25)


@pytest.mark.parametrize("log, words", [
    (codes_log(skip_matrix=96), "anchor 96 has no admittance matrix"),
    (codes_log(extra=f"admittance 96 {matrix_words(macro_at(96))}\n"), "two admittance matrices"),
    (codes_log(extra=f"admittance 97 {matrix_words(macro_at(97))}\n"), "belongs to no anchor"),
    (codes_log(anchors=ANCHORS[:-1]), "0 to code 255"),
    (codes_log(anchors=(0, 64, 32, 255)), "0 to code 255"),
    (codes_log(check=(127, 100)), "single check line"),
    (codes_log(extra="check 126 anchor 128 rn 80 reactance -700 xin 300\n"), "single check line"),
    (codes_log(steal="1.5e-4x"), "unparsed line"),
    (codes_log().replace("full_steal isupply 1.5e-4\n", ""), "single full-steal"),
    (codes_log().replace("admittance 64 ", "admittance 64 0.1 "), "unparsed line"),
    (codes_log().replace("searches 1", "searches one", 1), "unparsed line"),
    (codes_log().replace("gate 0.88 rn", "gate 8e999 rn"), "finite"),
])
def test_bad_code_table_fails(log, words):
    with pytest.raises(model_params.ParamsError, match=words):
        anchors, check, _ = model_params.parse_codes(log)
        model_params.code_rows(anchors, check, bank_table())


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_check_code_off_the_arrays_fails(shift):
    anchors, check, _ = model_params.parse_codes(codes_log(check_shift=shift))
    with pytest.raises(model_params.ParamsError, match="check code 127: Rn"):
        model_params.code_rows(anchors, check, bank_table())


def test_check_code_with_a_wrong_array_table_fails():
    anchors, check, _ = model_params.parse_codes(codes_log())
    bank = bank_table()
    bank[127] += 1j * OMEGA * 20e-15
    with pytest.raises(model_params.ParamsError, match="check code 127: "):
        model_params.code_rows(anchors, check, bank)


def test_anchor_whose_matrix_disagrees_with_its_search_fails():
    anchors, check, _ = model_params.parse_codes(codes_log(rn_shift=0.05))
    with pytest.raises(model_params.ParamsError, match="anchor 0: the matrix"):
        model_params.code_rows(anchors, check, bank_table())


def test_inductive_code_or_reversed_current_fails():
    anchors, check, steal = model_params.parse_codes(codes_log())
    rows = model_params.code_rows(anchors, check, bank_table())
    gate, rn, reactance, xin, isupply = rows[9]
    rows[9] = (gate, rn, -reactance, xin, isupply)
    with pytest.raises(model_params.ParamsError, match="capacitive"):
        model_params.code_table(rows, steal)
    rows[9] = (gate, rn, reactance, xin, steal / 2)
    with pytest.raises(model_params.ParamsError, match="not positive"):
        model_params.code_table(rows, steal)


# SWEEPS
def sweep_matrix(point):
    return pierce(1e-3 * point, c_in=2.5e-12, c_out=3.0e-12) + np.diag([array_admittance(0)] * 2)


def sweep_log(points=6, code=0, swap=None, other_code=None):
    lines = []
    for point in range(points):
        current = 1e-4 * point ** 2
        if swap is not None and point in swap:
            current = 1e-4 * (sum(swap) - point) ** 2
        lines.append(f"sweep {point} code {other_code if point == 3 and other_code is not None else code} "
                     f"gate {1.8 - 0.1 * point:.3g} icore {current:.6g} admittance {matrix_words(sweep_matrix(point))}")
    return "\n".join(lines) + "\n"


def test_sweep_known_answer():
    code, points = model_params.parse_sweep(sweep_log())
    slots = model_params.sweep_slots(code, points, bank_table())
    assert [slot_code for slot_code, _ in slots] == [0, 128, 255]
    for slot_code, rows in slots:
        gate, current, rn, gm = rows[3]
        core = pierce(3e-3, c_in=2.5e-12, c_out=3.0e-12)
        impedance, _ = model_params.between_pins(core + np.diag([array_admittance(slot_code)] * 2))
        assert (gate, current) == pytest.approx((1.5, 9e-4))
        assert rn == pytest.approx(-impedance.real, rel=1e-6)
        assert gm == pytest.approx(3e-3 - 1e-6, rel=1e-6)
    assert slots[0][1][3][2] > slots[1][1][3][2] > slots[2][1][3][2]


@pytest.mark.parametrize("log, words", [
    (sweep_log(swap=(2, 3)), "does not increase"),
    (sweep_log().replace("gate 1.5 ", "gate 1.65 "), "gate does not fall"),
    (sweep_log(points=4), "need 5"),
    (sweep_log().replace("sweep 4 ", "sweep 9 "), "misses a point"),
    (sweep_log() + sweep_log().splitlines()[2] + "\n", "twice"),
    (sweep_log(other_code=128), "not at one code"),
    (sweep_log().replace("icore 0.0009 ", "icore 0.0o09 "), "unparsed line"),
    ("", "need 5"),
])
def test_bad_sweep_fails(log, words):
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.parse_sweep(log)


# OTA
def test_ota_known_answer():
    figures = model_params.parse_ota((CASES / "model_params_ota.log").read_text())
    assert figures["gm"] == pytest.approx(3.10405e-06)
    assert figures["isink"] == pytest.approx(3.73698e-07)
    assert figures["filter_r"] == pytest.approx(944150)
    assert figures["vota_low"] < figures["vota_high"]


@pytest.mark.parametrize("old, new, words", [
    (" filter_c 4.46946E-11", "", "missing: filter_c"),
    ("gm 3.10405E-06", "gm -3.10405E-06", "not positive"),
    ("vota_high 1.10213", "vota_high 0.3", "clamp"),
    ("isink 3.73698E-07", "isink 3.7e-07x", "not a number"),
])
def test_bad_ota_fails(old, new, words):
    log = (CASES / "model_params_ota.log").read_text()
    assert old in log
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.parse_ota(log.replace(old, new))


# DETECTOR
def detector_table(levels=(0.0, 0.1, 0.2, 0.38, 0.40, 0.6), level_time=1.6e-6, tau=200e-9, gain=0.8):
    """A staircase of XIN amplitudes whose detector output is gain times the amplitude less 0.3 V, following each level with tau."""
    steps = 50
    time = np.arange(int(len(levels) * level_time / PERIOD * steps)) * PERIOD / steps
    index = np.minimum((time / level_time).astype(int), len(levels) - 1)
    amplitude = np.array(levels)[index]
    xin = 0.45 + amplitude * np.sin(2 * np.pi * time / PERIOD)
    output = np.empty_like(time)
    state = gain * levels[0] - 0.3
    for position in range(len(time)):
        if position:
            state += (gain * amplitude[position] - 0.3 - state) * (1 - math.exp(-(time[position] - time[position - 1]) / tau))
        output[position] = state
    return {"time": time, "xin": xin, "vpk": 0.5 + output, "vrf": np.full_like(time, 0.5), "amplitude": amplitude}


def test_detector_known_answer():
    amplitudes, outputs, tau = model_params.detector(detector_table())
    assert amplitudes == pytest.approx([0.0, 0.1, 0.2, 0.38, 0.40, 0.6], abs=2e-3)
    assert outputs == pytest.approx([0.8 * level - 0.3 for level in (0.0, 0.1, 0.2, 0.38, 0.40, 0.6)], abs=2e-3)
    assert tau == pytest.approx(200e-9, rel=0.05)


def test_detector_time_constant_scales():
    _, _, tau = model_params.detector(detector_table(tau=100e-9))
    assert tau == pytest.approx(100e-9, rel=0.08)


def test_detector_without_small_step_fails():
    with pytest.raises(model_params.ParamsError, match="small amplitude step"):
        model_params.detector(detector_table(levels=(0.0, 0.2, 0.4, 0.6)))


def test_detector_falling_amplitudes_fail():
    with pytest.raises(model_params.ParamsError, match="does not rise"):
        model_params.detector(detector_table(levels=(0.6, 0.40, 0.38, 0.2)))


# SQUARER
def squarer_table(levels=(0.40, 0.20, 0.10, 0.05, 0.025), follows=0.08, missing=3, vdd=1.8):
    """CLK follows every level of at least follows volts, and drops missing cycles after bit 7 rises in a last, nominal level."""
    steps = 40
    level_time = 0.6e-6
    levels = tuple(levels) + (0.40,) * 4
    time = np.arange(int(len(levels) * level_time / PERIOD * steps)) * PERIOD / steps
    index = np.minimum((time / level_time).astype(int), len(levels) - 1)
    amplitude = np.array(levels)[index]
    phase = (time / PERIOD) % 1.0
    clk = np.where((phase < 0.5) & (amplitude >= follows), vdd, 0.0)
    step = (len(levels) - 4 + 0.3) * level_time
    cycle = np.floor(time / PERIOD)
    first_missing = np.ceil(step / PERIOD)
    clk[(cycle >= first_missing) & (cycle < first_missing + missing)] = 0.0
    return {"time": time, "xin": 0.45 + amplitude * np.sin(2 * np.pi * phase), "clk": clk,
            "amplitude": amplitude, "code7": np.where(time >= step, vdd, 0.0)}


def test_squarer_known_answer():
    smallest, gap = model_params.squarer(squarer_table(), 1.8)
    assert smallest == pytest.approx(0.10, abs=2e-3)
    assert gap == pytest.approx(3 * PERIOD, rel=0.02)


def test_squarer_without_missing_cycles_has_no_gap():
    smallest, gap = model_params.squarer(squarer_table(follows=0.03, missing=0), 1.8)
    assert smallest == pytest.approx(0.05, abs=2e-3)
    assert gap < 0.05 * PERIOD


def test_squarer_order_of_levels_does_not_matter():
    smallest, _ = model_params.squarer(squarer_table(levels=(0.025, 0.10, 0.05, 0.20, 0.30)), 1.8)
    assert smallest == pytest.approx(0.10, abs=2e-3)


@pytest.mark.parametrize("follows, words", [(0.5, "does not follow"), (0.01, "still follows")])
def test_squarer_without_a_limit_fails(follows, words):
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.squarer(squarer_table(follows=follows), 1.8)


def test_squarer_that_stops_fails():
    with pytest.raises(model_params.ParamsError, match="both sides"):
        model_params.squarer(squarer_table(missing=100), 1.8)


# KICK RUN
def kick_table(rate=6000.0, cycles=500, steps=50):
    time = np.arange(cycles * steps) / (model_params.F_RATED * steps)
    envelope = np.exp(rate * time)
    return {
        "time": time,
        "imot": 34e-6 * envelope * np.sin(2 * np.pi * model_params.F_RATED * time + 0.4),
        "xin": 0.6 + 0.01 * envelope * np.sin(2 * np.pi * model_params.F_RATED * time + 0.4),
        "idd": np.full_like(time, -1.1e-3),
    }


@pytest.mark.parametrize("rate", [6000.0, -2000.0, 15000.0])
def test_growth_known_answer(rate):
    figures = model_params.growth(kick_table(rate=rate))
    assert figures["growth_per_s"] == pytest.approx(rate, rel=0.01)
    assert figures["xin_end_v"] / figures["xin_start_v"] == pytest.approx(math.exp(rate * 490 * PERIOD), rel=0.02)
    assert figures["idd_a"] == pytest.approx(1.1e-3)


def test_short_kick_run_fails():
    with pytest.raises(model_params.ParamsError, match="cycles after the kick"):
        model_params.growth(kick_table(cycles=60))


def test_kick_table_with_missing_column_fails(tmp_path):
    table = kick_table()
    path = tmp_path / "kick.dat"
    np.savetxt(path, np.column_stack([table["time"], table["imot"], table["xin"]]))
    with pytest.raises(model_params.ParamsError, match="columns"):
        model_params.read_table(path, ("time", "imot", "xin", "idd"))


# PARAMETER FILE
def complete_values():
    values = {name: 1.0 for name in model_params.NAMES}
    values["ctot"] = {(code, 0): 10e-12 + code * 35e-15 for code in range(256)}
    return values


def test_parameter_lines():
    text = model_params.format_params(complete_values())
    lines = text.splitlines()
    assert "ctot 255 0 1.8925e-11" in lines
    assert lines[0] == "vdd 0 0 1"
    assert len(lines) == len(model_params.NAMES) - 1 + 256


@pytest.mark.parametrize("change, words", [
    (lambda values: values.pop("clk_gap"), "missing"),
    (lambda values: values.update(clk_delay=1.0), "unknown"),
    (lambda values: values.update(det_tau=float("nan")), "not finite"),
    (lambda values: values.update(det_amp={}), "no values"),
])
def test_bad_parameters_fail(change, words):
    values = complete_values()
    change(values)
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.format_params(values)


# DECKS ON STAND-INS
def standin_bit(code):
    """Admittance of the reactance stand-in's bit-7 capacitor on one pin."""
    return 1 / (1 + 1 / (1j * OMEGA * 9e-12)) if code >= 128 else 1 / (1e12 + 1 / (1j * OMEGA * 9e-12))


def standin_impedance(gm, code_high):
    """Zc of tests/cases/reactance_standin.spice at 1.8 V with the static crystal arm, as its own test computes it."""
    jw = 1j * OMEGA
    y_bit = 1 / (1 + 1 / (jw * 9e-12)) if code_high else 1 / (1 + 1e12)
    y_push = 1 / (2000 + 1 / (jw * 5e-12))
    y_between = jw * 3.2e-12 + 1e-6
    matrix = np.array([[jw * 13e-12 + y_bit + y_between, -y_between],
                       [-y_between + gm, jw * 13e-12 + y_bit + y_push + y_between]])
    v1, v2 = np.linalg.solve(matrix, np.array([1.0, -1.0]))
    return v1 - v2


def standin_gate(code_high, gmax=5e-3):
    """ATEST level at which -Re Zc is 80 ohm on the low-gm side; the stand-in's gm is gmax (1 - ATEST / 1.2)."""
    low, high = 0.0, gmax
    for _ in range(100):
        middle = (low + high) / 2
        if -standin_impedance(middle, code_high).real > 80:
            high = middle
        else:
            low = middle
    return 1.2 * (1 - high / gmax)


def test_code_search_deck_on_standin(tmp_path):
    from standin import CASES as STANDIN_CASES, KIT_TC, MACRO, KIT_CELLS, run_on_standin
    _, log = run_on_standin(tmp_path, "model_codes.sp", STANDIN_CASES / "reactance_standin.spice",
                            {"standin_gmax": 5e-3, "standin_push": 1.0}, drop=[KIT_TC, MACRO, KIT_CELLS])
    anchors, check, _ = model_params.parse_codes(log)
    assert check[:2] == (127, 128)
    rows = model_params.code_rows(anchors, check, [standin_bit(code) for code in range(256)])
    low, high = standin_gate(False), standin_gate(True)
    assert abs(low - high) > 0.01
    for code, gate, rn, _, _ in anchors:
        assert gate == pytest.approx(high if code >= 128 else low, abs=2e-4), log
        assert rn == pytest.approx(80, abs=0.02)
    assert rows[100][0] == pytest.approx(low + (high - low) * 4 / 32, abs=2e-4)
    assert rows[200][0] == pytest.approx(high, abs=2e-4)

    # The stand-in's core is linear in ATEST, so the interpolated core is the core at the interpolated gate.
    for code, code_high in ((100, False), (127, False), (200, True)):
        gm = 5e-3 * (1 - rows[code][0] / 1.2)
        assert rows[code][2] == pytest.approx(standin_impedance(gm, code_high).imag, rel=1e-4)
        assert rows[code][1] == pytest.approx(-standin_impedance(gm, code_high).real, rel=1e-3)
    assert rows[100][1] != pytest.approx(80, abs=0.5)


def test_bank_deck_on_standin(tmp_path):
    from standin import CASES as STANDIN_CASES, KIT_TC, run_on_standin
    _, log = run_on_standin(tmp_path, "model_bank.sp", STANDIN_CASES / "model_bank_standin.spice", {}, drop=[KIT_TC])
    bank = model_params.parse_bank(log)
    jw = 1j * OMEGA
    for code in (0, 1, 2, 85, 128, 170, 255):
        expected = jw * 9e-12 + sum(1 / ((200 / 2 ** bit if code >> bit & 1 else 1e12) + 1 / (jw * 0.07e-12 * 2 ** bit)) for bit in range(8))
        assert bank[code].imag == pytest.approx(expected.imag, rel=1e-4), code
        assert bank[code].real == pytest.approx(expected.real, rel=1e-3, abs=1e-12), code


def test_sweep_deck_on_standin(tmp_path):
    from standin import CASES as STANDIN_CASES, KIT_TC, MACRO, KIT_CELLS, run_on_standin
    imax, gm_per_amp = 1e-3, 15.0
    _, log = run_on_standin(tmp_path, "model_sweep.sp", STANDIN_CASES / "model_sweep_standin.spice",
                            {"standin_imax": imax, "standin_gm_per_amp": gm_per_amp}, drop=[KIT_TC, MACRO, KIT_CELLS])
    code, points = model_params.parse_sweep(log)
    assert code == 0 and len(points) == 20, log
    bank = [array_admittance(code) for code in range(256)]
    slots = model_params.sweep_slots(code, points, bank)
    jw = 1j * OMEGA
    between = jw * 3.2e-12 + 1e-6
    for index, (gate, current, rn, gm) in enumerate(slots[1][1]):
        assert current == pytest.approx(imax * 30 / 31 * (index / 19) ** 2, rel=1e-4)
        if 0 < index < 19:
            # the logistic's own gate for that core current, within the interpolation's error on its 50 mV slope
            assert gate == pytest.approx(0.85 + 0.05 * math.log(imax * 30 / 31 / current - 1), abs=2.5e-4), index
        core_gm = gm_per_amp * imax / (1 + math.exp((gate - 0.85) / 0.05))
        assert gm == pytest.approx(core_gm - 1e-6, rel=1e-3, abs=1e-9)
        core = np.array([[jw * 13e-12 + between, -between], [core_gm - between, jw * 16e-12 + between]])
        impedance, _ = model_params.between_pins(core + np.diag([array_admittance(128) - array_admittance(0)] * 2))
        assert rn == pytest.approx(-impedance.real, rel=2e-3, abs=1e-3)
    assert slots[0][1][10][2] > slots[1][1][10][2] > slots[2][1][10][2]


def test_detector_output_extrapolates_an_unsettled_level():
    table = detector_table(level_time=0.8e-6, tau=300e-9)
    _, outputs, _ = model_params.detector(table)
    window = (table["time"] > 0.8e-6 * 6 - PERIOD) & (table["time"] <= 0.8e-6 * 6 - PERIOD / 50)
    last_cycle = float(np.mean(table["vpk"][window] - 0.5))
    assert abs(last_cycle - (0.8 * 0.6 - 0.3)) > 0.01
    assert outputs[-1] == pytest.approx(0.8 * 0.6 - 0.3, abs=1e-3)
