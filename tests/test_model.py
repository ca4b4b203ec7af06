import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import didt_model  # noqa: E402
import model_bench  # noqa: E402
from didt_model import Coil, Follower, Model, ModelError, Stage  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SENSITIVITY = 2.9e-12  # V per A/s, 2.9 mV/(mA/ns)
NO_TAIL = 1e30


def case(name):
    return (CASES / name).read_text()


def ideal_output(time, line, sensitivity=SENSITIVITY):
    return sensitivity * np.gradient(line, time)


def chain(stage1_band=1e15, stage2_band=1e15, follower_band=1e15, input_capacitance=1e-21):
    coil = didt_model.read_coil(ROOT / "benches" / "coil.spice")
    stage1 = Stage(gm=4e-3, gmb=0, gds=0, load=1000, degeneration=500, tail=NO_TAIL, bandwidth=stage1_band)
    stage2 = Stage(gm=2e-3, gmb=0, gds=0, load=1500, degeneration=1000, tail=NO_TAIL, bandwidth=stage2_band)
    follower = Follower(gm=3e-3, gmb=0, gds=0, load_gds=0, bandwidth=follower_band)
    return Model(coil, 70e3, input_capacitance, stage1, stage2, follower)


# COIL
def test_mutual_inductance_of_the_bench_coil():
    coil = didt_model.read_coil(ROOT / "benches" / "coil.spice")
    assert (coil.l1, coil.l2, coil.r2, coil.coupling) == pytest.approx((0.26e-9, 52.3e-9, 212, 0.25))
    assert coil.mutual == pytest.approx(0.25 * math.sqrt(0.26e-9 * 52.3e-9))


def test_mutual_inductance_follows_the_file():
    assert didt_model.read_coil(CASES / "model_coil_doubled.spice").mutual == pytest.approx(2 * 0.9218866e-9)


def test_coil_without_coupling_fails():
    with pytest.raises(ModelError):
        didt_model.read_coil(CASES / "model_coil_no_k.spice")


@pytest.mark.parametrize("word, value", [("52.3n", 52.3e-9), ("1meg", 1e6), ("0.25", 0.25), ("300f", 300e-15),
                                         ("2k", 2e3), ("-1.5e-3", -1.5e-3)])
def test_spice_numbers(word, value):
    assert didt_model.spice_number(word) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ModelError):
        didt_model.spice_number("5x3n")


# STAGE EQUATIONS
def test_degenerated_gain_is_the_resistor_ratio_form():
    # RL / ((1 + eta) Rdeg / 2 + 1 / gm) = 1000 / (1.1 * 250 + 250)
    stage = Stage(gm=4e-3, gmb=0.4e-3, gds=0, load=1000, degeneration=500, tail=NO_TAIL, bandwidth=1e9)
    assert stage.gain == pytest.approx(1000 / (1.1 * 250 + 250))


def test_output_conductance_and_tail_lower_the_gain():
    plain = Stage(gm=4e-3, gmb=0, gds=0, load=1000, degeneration=500, tail=NO_TAIL, bandwidth=1e9)
    with_gds = Stage(gm=4e-3, gmb=0, gds=1e-4, load=1000, degeneration=500, tail=NO_TAIL, bandwidth=1e9)
    with_tail = Stage(gm=4e-3, gmb=0, gds=0, load=1000, degeneration=500, tail=250, bandwidth=1e9)
    assert plain.gain == pytest.approx(2.0)
    assert with_gds.gain == pytest.approx(4 / (2 + 1250e-4))
    # A tail of 250 ohm halves the 250 ohm that each side sees.
    assert with_tail.gain == pytest.approx(4 / 1.5)


def test_tail_resistance_of_a_source_under_its_switch():
    assert didt_model.tail_resistance(1e-4, 1e-3, 0, 1e-2) == pytest.approx(10e3 + 100 + 1e-3 * 100 * 10e3)


def test_follower_gain():
    assert Follower(gm=3e-3, gmb=0.3e-3, gds=0.1e-3, load_gds=0.1e-3, bandwidth=1e9).gain == pytest.approx(3 / 3.5)


def test_sensitivity_is_mutual_loading_and_gains():
    model = chain()
    expected = model.coil.mutual * 70e3 / (70e3 + 212) * 2.0 * 1.5 * 1.0
    assert model.sensitivity == pytest.approx(expected)
    assert model.sensitivity * 1e9 == pytest.approx(2.7577, rel=1e-3)


def test_one_pole_sets_the_bandwidth():
    assert chain(stage2_band=1e9).bandwidth() == pytest.approx(1e9, rel=2e-3)


def test_transfer_at_low_frequency_is_the_sensitivity_times_j_omega():
    model = chain(1e9, 1.5e9, 2e9, 100e-15)
    value = model.transfer([1e5])[0]
    assert abs(value) / (2 * math.pi * 1e5) == pytest.approx(model.sensitivity, rel=1e-4)
    assert np.angle(value) == pytest.approx(math.pi / 2, abs=1e-3)


def test_offset_adds_in_power_through_the_gains():
    model = chain()
    assert model.output_offset_sigma(1e-3, 0, 0) == pytest.approx(2.0 * 1.5 * 1.0 * 1e-3)
    assert model.output_offset_sigma(0, 1e-3, 0) == pytest.approx(1.5 * 1e-3)
    assert model.output_offset_sigma(0, 0, 1e-3) == pytest.approx(1e-3)
    assert model.output_offset_sigma(1e-3, 0, 4e-3) == pytest.approx(5e-3)


# MODEL AGAINST TRANSISTORS
@pytest.mark.parametrize("model, transistors", [(3.0, 2.9), (2.8, 2.9)])
def test_error_is_a_magnitude_in_both_orders(model, transistors):
    assert didt_model.sensitivity_error_pct(model, transistors) == pytest.approx(100 * 0.1 / 2.9)


def test_error_of_a_reversed_sign_is_large():
    assert didt_model.sensitivity_error_pct(2.9, -2.9) == pytest.approx(200)


@pytest.mark.parametrize("transistors", [0.0, math.nan])
def test_error_without_a_transistor_figure_fails(transistors):
    with pytest.raises(ModelError):
        didt_model.sensitivity_error_pct(2.9, transistors)


# NOISE
def test_band_rms_of_a_flat_density():
    frequency = np.logspace(5, 10, 51)
    assert didt_model.band_rms(frequency, np.full(51, 20e-9), 1e6, 300e6) == pytest.approx(20e-9 * math.sqrt(299e6),
                                                                                           rel=1e-3)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(ModelError):
        didt_model.band_rms(np.logspace(7, 9, 21), np.full(21, 1e-9), 1e6, 300e6)


def test_noise_samples_have_the_density_they_were_drawn_from():
    frequency = np.array([1e5, 1e10])
    samples = didt_model.noise_samples(400000, 50e-12, frequency, np.full(2, 20e-9), np.random.default_rng(3))
    assert samples.std() == pytest.approx(20e-9 * math.sqrt(1e10 - 1e5), rel=0.02)


def test_noise_samples_repeat_with_their_seed():
    frequency, density = np.array([1e5, 1e10]), np.full(2, 1e-9)
    first = didt_model.noise_samples(1000, 50e-12, frequency, density, np.random.default_rng(5))
    again = didt_model.noise_samples(1000, 50e-12, frequency, density, np.random.default_rng(5))
    assert np.array_equal(first, again)


# REBUILT CURRENT
def test_step_pattern():
    time, line, starts = didt_model.step_pattern()
    assert list(starts * 1e9) == pytest.approx([500, 1000, 1500, 2000, 2500, 3000])
    assert line[0] == pytest.approx(0.1) and line[-1] == pytest.approx(0.1)
    after_first = np.searchsorted(time, 502.5e-9)
    assert line[after_first] == pytest.approx(0.2)
    assert np.max(np.abs(np.diff(line))) == pytest.approx(0.1 * 50e-12 / 2e-9)


def test_an_exact_output_is_rebuilt_exactly():
    time, line, starts = didt_model.step_pattern()
    rebuilt = didt_model.rebuild(time, ideal_output(time, line), line, starts, SENSITIVITY)
    assert didt_model.rebuild_error(time, line, rebuilt, starts) < 0.1e-3


def test_a_rebuild_at_twice_the_sensitivity_shows_half_steps():
    # The error ramps to 50 mA over the 2 ns edge and stays there for 48 ns.
    time, line, starts = didt_model.step_pattern()
    rebuilt = didt_model.rebuild(time, ideal_output(time, line), line, starts, 2 * SENSITIVITY)
    expected = math.sqrt((25e-3 ** 2 * 8 / 3 + 48 * 0.05 ** 2) / 50)
    assert didt_model.rebuild_error(time, line, rebuilt, starts) == pytest.approx(expected, rel=0.01)


def test_a_swapped_sign_doubles_every_step_in_the_error():
    time, line, starts = didt_model.step_pattern()
    rebuilt = didt_model.rebuild(time, -ideal_output(time, line), line, starts, SENSITIVITY)
    expected = 2 * math.sqrt((50e-3 ** 2 * 8 / 3 + 48 * 0.1 ** 2) / 50)
    assert didt_model.rebuild_error(time, line, rebuilt, starts) == pytest.approx(expected, rel=0.01)


def test_the_offset_is_taken_out_before_each_step():
    time, line, starts = didt_model.step_pattern()
    offset = ideal_output(time, line) + 10e-3
    rebuilt = didt_model.rebuild(time, offset, line, starts, SENSITIVITY)
    assert didt_model.rebuild_error(time, line, rebuilt, starts) < 0.1e-3
    # Left in, 10 mV would integrate to 10 mV x 250 ns / 2.9 mV/(mA/ns), about 860 mA, by the end of the window.


def test_each_step_takes_the_offset_of_its_own_window():
    time, line, starts = didt_model.step_pattern()
    drifting = ideal_output(time, line) + np.where(time < starts[0] + 100e-9, 10e-3, 20e-3)
    rebuilt = didt_model.rebuild(time, drifting, line, starts, SENSITIVITY)
    assert didt_model.rebuild_error(time, line, rebuilt, starts[1:]) < 0.1e-3
    # The first step's window then sees 10 mV, and the 10 mV more from 100 ns on are left in it.
    after = (time >= starts[0] + 100e-9) & (time < starts[0] + 150e-9)
    assert np.all(rebuilt[after] - line[after] > 0)


def test_only_the_window_after_each_step_is_judged():
    time, line, starts = didt_model.step_pattern()
    rebuilt = line.copy()
    rebuilt[(time > starts[0] + 60e-9) & (time < starts[0] + 300e-9)] += 1.0
    assert didt_model.rebuild_error(time, line, rebuilt, starts) == 0
    rebuilt[(time >= starts[2]) & (time < starts[2] + 50e-9)] += 0.01
    assert didt_model.rebuild_error(time, line, rebuilt, starts) == pytest.approx(0.01 / math.sqrt(6), rel=1e-3)


def test_the_chain_lags_by_its_group_delay():
    # One pole at 1 GHz: through the 2 ns edge of 50 mA/ns the error rises to 50 mA/ns x tau, then decays with tau.
    tau, slope, edge, window = 1 / (2 * math.pi * 1e9), 0.05e9, 2e-9, 50e-9
    model = chain(stage1_band=1e9)
    time, line, rebuilt = didt_model.rebuilt_current(model)
    starts = didt_model.step_pattern()[2]
    at = np.searchsorted(time, starts[0] + edge)
    assert line[at] - rebuilt[at] == pytest.approx(slope * tau * (1 - math.exp(-edge / tau)), rel=0.02)

    ramp = np.linspace(0, edge, 20001)
    inside = np.trapezoid((slope * tau * (1 - np.exp(-ramp / tau))) ** 2, ramp)
    tail = (slope * tau * (1 - math.exp(-edge / tau))) ** 2 * tau / 2
    expected = math.sqrt((inside + tail) / window)
    assert didt_model.rebuild_error(time, line, rebuilt, starts) == pytest.approx(expected, rel=0.03)


def test_rebuilt_current_repeats_with_its_seed():
    model = chain(1e9, 1.5e9, 2e9, 100e-15)
    frequency, density = np.array([1e5, 1e10]), np.full(2, 20e-9)
    first = didt_model.rebuilt_current(model, frequency, density, 5e-3, 0, seed=2)[2]
    again = didt_model.rebuilt_current(model, frequency, density, 5e-3, 0, seed=2)[2]
    other = didt_model.rebuilt_current(model, frequency, density, 5e-3, 0, seed=3)[2]
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_saved_model_loads_back(tmp_path):
    model = chain(1e9, 1.5e9, 2e9, 100e-15)
    didt_model.save(tmp_path / "model.json", model, [1e5, 1e10], [1e-9, 2e-9], 5e-3, 1e-4)
    loaded, rebuild_arguments = didt_model.load(tmp_path / "model.json")
    assert loaded == model
    assert rebuild_arguments["offset_sigma"] == 5e-3 and list(rebuild_arguments["noise_density"]) == [1e-9, 2e-9]


# NGSPICE OUTPUT
def test_sens_log_gives_its_figure():
    text = case("model_sens_good.log")
    model_bench.check_log(text, "case")
    assert model_bench.read_values(text, {"mv_per_ma_ns"}, "case") == {"mv_per_ma_ns": 2.921}


@pytest.mark.parametrize("name", ["model_sens_failed.log", "model_sens_timestep.log"])
def test_failed_simulation_fails(name):
    with pytest.raises(BenchError):
        model_bench.check_log(case(name), "case")


@pytest.mark.parametrize("name", ["model_sens_garbled.log", "model_sens_missing.log", "model_sens_twice.log"])
def test_garbled_missing_or_repeated_figure_fails(name):
    with pytest.raises(BenchError):
        model_bench.read_values(case(name), {"mv_per_ma_ns"}, "case")


def test_nan_figure_fails():
    with pytest.raises(BenchError):
        model_bench.read_values("mv_per_ma_ns = nan\n", {"mv_per_ma_ns"}, "case")


def test_noise_table_is_read_by_columns():
    frequency, (output, line) = model_bench.read_table(CASES / "model_noise_good.txt", 2, False)
    assert frequency[0] == 1e6 and frequency[-1] == pytest.approx(1e10)
    assert np.all(output == 20e-9)
    assert line[0] == pytest.approx(20e-9 / (2 * math.pi * 1e6 * 2.9e-9))


@pytest.mark.parametrize("name", ["model_noise_short.txt", "model_noise_garbled.txt", "model_noise_columns.txt",
                                  "model_noise_unsorted.txt", "model_absent.txt"])
def test_short_garbled_or_absent_table_fails(name):
    with pytest.raises(BenchError):
        model_bench.read_table(CASES / name, 2, False)


def test_table_read_as_complex_needs_three_columns_a_vector():
    with pytest.raises(BenchError):
        model_bench.read_table(CASES / "model_noise_good.txt", 2, True)


# BLOCK FIGURES
def test_crossing_of_a_single_pole():
    frequency = np.logspace(6, 10, 81)
    gain, band = model_bench.crossing(frequency, 2.5 / (1 + 1j * frequency / 1.2e9))
    assert gain == pytest.approx(2.5, rel=1e-4)
    assert band == pytest.approx(1.2e9, rel=0.01)


def test_response_that_never_falls_fails():
    frequency = np.logspace(6, 10, 81)
    with pytest.raises(BenchError):
        model_bench.crossing(frequency, np.full(81, 2.0 + 0j))


def test_stage_offsets_refer_each_shift_to_its_input():
    nominal = {"offset_s1": 0.0, "offset_s2": 0.0, "offset_out": 0.0}
    levels = {"offset_s1": 2e-3, "offset_s2": 4e-3, "offset_out": 4e-3}
    assert model_bench.stage_offsets(levels, nominal, (2.0, 1.5, 0.8)) == pytest.approx((1e-3, 4e-3 / 1.5 - 2e-3,
                                                                                         5e-3 - 4e-3))


# NETLIST AND DECKS
def test_probes_find_fingers_either_way_round():
    table = model_bench.probes(case("model_netlist.spice"))
    vectors = {group: sorted({vector.split("[")[0] for vector, _ in entries}) for group, entries in table.items()}
    assert vectors["stage1.pair_p"] == ["@n.xs1.x0.nsg13_lv_nmos", "@n.xs1.x1.nsg13_lv_nmos"]
    assert vectors["stage1.pair_n"] == ["@n.xs1.x2.nsg13_lv_nmos", "@n.xs1.x3.nsg13_lv_nmos"]
    assert vectors["stage1.load_n"] == ["@n.xs1.x7.nr1"]
    assert vectors["stage1.degeneration"] == ["@n.xs1.x5.nr1"]
    assert vectors["stage2.degeneration"] == ["@n.xs2.x2.nr1"]
    assert vectors["stage1.tail_n"] == ["@n.xs1.x10.nsg13_lv_nmos"]
    assert vectors["stage1.switch_n"] == ["@n.xs1.x12.nsg13_lv_nmos"]
    assert vectors["follower.pair_n"] == ["@n.xf.x1.nsg13_lv_nmos"]
    assert vectors["follower.load_n"] == ["@n.xf.x3.nsg13_lv_nmos"]
    assert vectors["bias.unit"] == ["@n.xbias.x0.nsg13_lv_nmos"]
    assert {name for _, name in table["stage1.pair_p"]} == {"gm", "gmb", "gds", "ids"}


def test_netlist_without_a_degeneration_resistor_fails():
    text = case("model_netlist.spice").replace("X2 src_n src_p vss rppd", "X2 src_n tail_p vss rppd")
    with pytest.raises(BenchError, match="stage2.degeneration"):
        model_bench.probes(text)


def test_netlist_without_a_leaf_fails():
    text = case("model_netlist.spice").replace("didt_follower", "other_follower")
    with pytest.raises(BenchError, match="didt_follower"):
        model_bench.probes(text)


def test_probe_sums_add_conductances_and_resistors_in_parallel():
    table = {"stage.pair": [("@a[gm]", "gm"), ("@b[gm]", "gm")], "stage.load": [("@r1[r_dc]", "r_dc"),
                                                                                 ("@r2[r_dc]", "r_dc")]}
    totals = model_bench.sum_probes(table, {"@a[gm]": 1e-3, "@b[gm]": 2e-3, "@r1[r_dc]": 1000, "@r2[r_dc]": 1000})
    assert totals == {"stage.pair": {"gm": pytest.approx(3e-3)}, "stage.load": {"r": pytest.approx(500)}}


def test_mismatch_header_has_the_kit_mismatch_sections_and_the_seed():
    header = model_bench.header_variant(case("model_header.spice"), seed=7)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in header and "cornerRES.lib res_wcs_mismatch\n" in header
    assert "cornerHBT.lib hbt_wcs_mismatch\n" in header and "cornerDIO.lib dio_ss\n" in header
    assert ".option seed=7 reltol=1e-4" in header
    assert model_bench.header_variant(header, seed=8).count("_mismatch") == 5


def test_hot_header_changes_only_the_temperature():
    header = model_bench.header_variant(case("model_header.spice"), temp=105)
    assert ".temp 105\n" in header and ".temp -40" not in header
    assert header.replace(".temp 105", ".temp -40") == case("model_header.spice")


def test_header_without_a_seed_fails():
    with pytest.raises(BenchError):
        model_bench.header_variant(case("model_header_no_seed.spice"), seed=1)


def test_sens_deck_takes_the_drawn_core_from_the_netlist():
    cells = {"didt_core", "didt_bias", "didt_stage1", "didt_stage2", "didt_follower", "didt_clamp", "sg13g2_buf_1"}
    text = "\n".join(model_bench.expand(ROOT / "benches" / "sens.sp", cells))
    assert ".subckt didt_core" not in text and ".subckt didt_coil" in text


def test_sens_deck_goes_through_the_core_and_leaves_the_leaves_to_the_netlist():
    leaves = {"didt_bias", "didt_stage1", "didt_stage2", "didt_follower", "didt_clamp", "sg13g2_buf_1"}
    text = "\n".join(model_bench.expand(ROOT / "benches" / "sens.sp", leaves))
    assert ".subckt didt_core" in text and ".subckt didt_coil" in text
    assert ".subckt didt_stage1" not in text and "$ROOT" not in text and ".include" not in text
    assert "mv_per_ma_ns" in text


# WHOLE READING OF A BLOCK RUN
def write_block_run(folder, table, stages=(2.5, 1.5, 0.85), bands=(1.1e9, 1.3e9, 1.5e9)):
    """A block run of known figures: every finger and resistor alike, single-pole stages, and an input of
    70 kohm and 110 fF."""
    folder.mkdir()
    per_finger = {"gm": 1e-3, "gmb": 1e-4, "gds": 2e-5, "ids": 50e-6, "r_dc": 1000.0}
    lines = [f"{vector} = {per_finger[name]:.10e}" for entries in table.values() for vector, name in entries]
    lines += ["offset_s1 = 0", "offset_s2 = 0", "offset_out = 0"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    coil = didt_model.read_coil(ROOT / "benches" / "coil.spice")
    frequency = np.logspace(6, 10, 81)
    s = 2j * math.pi * frequency
    iline = np.ones(frequency.size, dtype=complex)
    z_in = 1 / (1 / 70e3 + s * 110e-15)
    vin = s * coil.mutual * iline * z_in / (z_in + coil.r2 + s * coil.l2)
    v1 = vin * stages[0] / (1 + s / (2 * math.pi * bands[0]))
    v2 = v1 * stages[1] / (1 + s / (2 * math.pi * bands[1]))
    vout = v2 * stages[2] / (1 + s / (2 * math.pi * bands[2]))
    icoil = -vin / z_in
    with (folder / "chain_ac.txt").open("w") as handle:
        for k, f in enumerate(frequency):
            handle.write(" ".join(f"{f:.10e} {v[k].real:.10e} {v[k].imag:.10e}"
                                  for v in (vin, v1, v2, vout, iline, icoil)) + "\n")
    with (folder / "chain_noise.txt").open("w") as handle:
        for f in frequency:
            handle.write(f"{f:.10e} {20e-9:.10e} {f:.10e} {1e-9:.10e}\n")


def trim_log(table, unit_current):
    groups = ("bias.unit", "trim.units")
    return "\n".join(f"{vector} = {(50e-6 if group == 'bias.unit' else unit_current) if name == 'ids' else 1e-6:.10e}"
                     for group in groups for vector, name in table[group]) + "\n"


def test_probes_find_every_trim_unit():
    table = model_bench.probes(case("model_netlist.spice"))
    units = {vector.split("[")[0] for vector, _ in table["trim.units"]}
    assert len(units) == 63 and "@n.xt.x4.nsg13_lv_nmos" in units and "@n.xt.x63.nsg13_lv_nmos" not in units


def test_netlist_with_a_unit_missing_fails():
    text = case("model_netlist.spice").replace("X62 unit5 nbias vss vss", "X62 unit5 en vss vss")
    with pytest.raises(BenchError, match="62 unit devices"):
        model_bench.probes(text)


def test_trim_unit_is_the_mean_at_full_code():
    table = model_bench.probes(case("model_netlist.spice"))
    assert model_bench.trim_unit(trim_log(table, 0.5e-6), table, "trim") == pytest.approx(0.5e-6)


def test_trim_unit_without_current_fails():
    table = model_bench.probes(case("model_netlist.spice"))
    with pytest.raises(BenchError, match="full code"):
        model_bench.trim_unit(trim_log(table, 0.0), table, "trim")


def test_block_run_gives_the_model_its_parameters(tmp_path):
    table = model_bench.probes(case("model_netlist.spice"))
    write_block_run(tmp_path / "block", table)
    model, block = model_bench.block_model(tmp_path / "block", table)

    assert model.input_resistance == pytest.approx(70e3, rel=1e-6)
    assert model.input_capacitance == pytest.approx(110e-15, rel=1e-3)
    assert block["loading"] == pytest.approx(abs(model.coil_loading(2j * math.pi * 10e6)), rel=1e-6)
    assert block["gains"] == pytest.approx((2.5, 1.5, 0.85), rel=1e-3)
    assert (model.stage1.bandwidth, model.stage2.bandwidth, model.follower.bandwidth) == pytest.approx(
        (1.1e9, 1.3e9, 1.5e9), rel=0.01)

    # Two fingers a side in stage 1, one in stage 2, and 1 kohm resistors
    assert model.stage1.gm == pytest.approx(2e-3) and model.stage2.gm == pytest.approx(1e-3)
    assert model.stage1.load == pytest.approx(1000) and model.stage1.degeneration == pytest.approx(1000)
    tail = didt_model.tail_resistance(2e-5, 1e-3, 1e-4, 2e-5)
    assert model.stage1.tail == pytest.approx(tail)
    source = 500 * tail / (500 + tail)
    assert model.stage1.gain == pytest.approx(2 / (1 + 2.2e-3 * source + (1000 + source) * 4e-5))
    assert model.follower.gain == pytest.approx(1e-3 / (1e-3 + 1e-4 + 2e-5 + 2e-5))
    assert block["unit"] == pytest.approx(50e-6)


def test_block_run_with_a_missing_probe_fails(tmp_path):
    table = model_bench.probes(case("model_netlist.spice"))
    write_block_run(tmp_path / "block", table)
    log = tmp_path / "block" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "xs2.x2." not in line) + "\n")
    with pytest.raises(BenchError, match="no value"):
        model_bench.block_model(tmp_path / "block", table)


def test_block_run_without_a_started_reference_fails(tmp_path):
    table = model_bench.probes(case("model_netlist.spice"))
    write_block_run(tmp_path / "block", table)
    log = tmp_path / "block" / "run.log"
    log.write_text(log.read_text().replace("@n.xbias.x0.nsg13_lv_nmos[ids] = 5.0000000000e-05",
                                           "@n.xbias.x0.nsg13_lv_nmos[ids] = 1.0000000000e-12"))
    with pytest.raises(BenchError, match="reference"):
        model_bench.block_model(tmp_path / "block", table)


def offset_log(table, unit_current):
    lines = ["offset_s1 = 2e-3", "offset_s2 = 4e-3", "offset_out = 4e-3"]
    lines += [f"{vector} = {unit_current if name == 'ids' else 1e-3:.10e}" for vector, name in table["bias.unit"]]
    return "\n".join(lines) + "\n"


def test_offset_sample_with_a_started_reference_is_read():
    table = model_bench.probes(case("model_netlist.spice"))
    nominal = {"offset_s1": 0.0, "offset_s2": 0.0, "offset_out": 0.0}
    shifts = model_bench.offset_sample(offset_log(table, 50e-6), table, nominal, (2.0, 1.5, 0.8), "sample")
    assert shifts == pytest.approx((1e-3, 4e-3 / 1.5 - 2e-3, 4e-3 / 0.8 - 4e-3))


def test_offset_sample_without_a_started_reference_fails():
    table = model_bench.probes(case("model_netlist.spice"))
    nominal = {"offset_s1": 0.0, "offset_s2": 0.0, "offset_out": 0.0}
    with pytest.raises(BenchError, match="reference"):
        model_bench.offset_sample(offset_log(table, 1e-12), table, nominal, (2.0, 1.5, 0.8), "sample")


def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0
    assert "=" not in capsys.readouterr().out


# TOP-LEVEL WIRING IN THE BLOCK DECKS
def cells_netlist(tmp_path, macro="didt_core.spice"):
    folder = CASES / "wire_budget"
    names = [macro] + [f"{cell}.spice" for cell in ("didt_bias", "didt_stage1", "didt_stage2", "didt_follower",
                                                   "didt_clamp", "didt_trim")]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((folder / name).read_text() for name in names))
    return path


def test_wire_loads_take_the_top_level_share(tmp_path):
    lines = model_bench.wire_loads(cells_netlist(tmp_path))
    assert "XWIRE_coilp coilp 0 cparasitic c=2f" in lines
    assert "XWIRE_s2n s2n 0 cparasitic c=7.5f" in lines
    assert "XWIRE_nbias nbias 0 cparasitic c=20f" in lines
    assert "XWIRE_vcm vcm 0 cparasitic c=2f" in lines


def test_wire_loads_without_the_macro_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "wire_budget" / "didt_stage1.spice").read_text())
    with pytest.raises(BenchError, match="top-level wiring"):
        model_bench.wire_loads(path)


# OFFSET TRIM
def test_trim_step_is_the_unit_through_stage_1_node_and_the_gains():
    model = chain()
    step = model.trim_step(0.5e-6)
    assert step == pytest.approx(0.5e-6 * 1000 * model.stage2.gain * model.follower.gain)
    assert model.trim_range(0.5e-6) == pytest.approx(126 * step)


def test_stage_1_node_resistance_takes_the_degenerated_drain():
    stage = Stage(gm=4e-3, gmb=0, gds=1e-4, load=1000, degeneration=500, tail=NO_TAIL, bandwidth=1e9)
    drain = (1 + 4e-3 * stage.source_resistance) / 1e-4 + stage.source_resistance
    assert stage.output_resistance == pytest.approx(1000 * drain / (1000 + drain))
