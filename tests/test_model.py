import os
import subprocess

import numpy as np
import pytest

from benches import cells as cell_bench
from meas import static
from meas.records import MeasurementError
from model import blocks, run_model

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TT_PARAMETERS = os.path.join(CASES, "model_parameters_tt.txt")
UNIT = 3.90625e-6
MEASURED_SIGMA_PCT = 1.42


def ideal_parameters(**changes):
    currents = [16 * UNIT] * 63 + [w * UNIT for w in (1, 2, 4, 8)]
    tables = {table: [0.0] * 5 for table in run_model.FLIP_TABLES}
    # the cells move 1 ps after the edge, so the samples on the edges hold the old code in every period
    tables["delay_up"] = [1e-12] * 5
    tables["delay_down"] = [1e-12] * 5
    scalars = dict(period=2e-9, data_delay=0.6e-9, load_conductance=1 / 25, load_capacitance=0.0,
                   array_conductance=0.0, array_capacitance=0.0, cell_conductance=0.0, cell_capacitance=0.0)
    parameters = run_model.flatten(currents, tables, scalars)
    parameters.update(changes)
    return parameters


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return run_model.compile_model(str(tmp_path_factory.mktemp("image")))


def write(tmp_path, parameters, name="parameters.txt"):
    path = str(tmp_path / name)
    run_model.write_parameters(path, parameters)
    return path


def nominal_of(parameters):
    return np.array([parameters[f"current_{k}"] for k in range(run_model.CELLS)])


def test_ideal_codes_through_the_model_give_71p8_dbc(tmp_path, image):
    figures, samples = run_model.sine_sfdr(write(tmp_path, ideal_parameters()), str(tmp_path), image)
    assert figures["sfdr_dbc"] == pytest.approx(71.8, abs=0.05)
    assert samples.max() == pytest.approx(1023 * UNIT * 25 * 2 / 2, rel=1e-3)


def test_ideal_cells_have_no_static_error(tmp_path, image):
    path = write(tmp_path, ideal_parameters())
    levels = run_model.static_levels(path, np.array([nominal_of(ideal_parameters())] * 3), str(tmp_path), image)
    inl, dnl = static.inl_dnl(levels[0])
    assert np.max(np.abs(inl)) < 1e-6
    assert np.max(np.abs(dnl)) < 1e-6
    figures = run_model.linearity_yield(path, nominal_of(ideal_parameters()), 0.0, str(tmp_path), image)
    assert figures["lin_yield_pct"] == 100.0
    assert figures["inl_p95_lsb"] < 1e-6


def test_the_model_levels_follow_each_drawn_array(tmp_path, image):
    path = write(tmp_path, ideal_parameters())
    arrays = run_model.draw_arrays(nominal_of(ideal_parameters()), 2.0, count=4)
    levels = run_model.static_levels(path, arrays, str(tmp_path), image)
    for row, cells in zip(levels, arrays):
        assert row == pytest.approx(static.code_levels(cells), rel=1e-7)


def test_the_output_pole_and_a_switching_charge_lower_the_sfdr(tmp_path, image):
    ideal, _ = run_model.sine_sfdr(write(tmp_path, ideal_parameters()), str(tmp_path), image)
    # a charge of the same sign for both directions acts like |d code / dt|, an even harmonic
    charged = ideal_parameters(load_capacitance=2e-12, array_capacitance=1e-12,
                               **{f"charge_up_{row}": 2e-15 * w / 16 for row, w in enumerate(run_model.FLIP_WEIGHTS)},
                               **{f"charge_down_{row}": -2e-15 * w / 16 for row, w in enumerate(run_model.FLIP_WEIGHTS)})
    figures, _ = run_model.sine_sfdr(write(tmp_path, charged, "charged.txt"), str(tmp_path), image)
    assert figures["sfdr_dbc"] < ideal["sfdr_dbc"] - 3
    assert figures["spur_mhz"] == pytest.approx(101.5625)


def test_with_edges_a_common_delay_moves_nothing(tmp_path, image):
    # Every flip 2 ps later is the same output 2 ps later. With instant moves the 32-point spectrum
    # hangs on where the moves fall between its samples; with 100 ps edges it must not.
    weights = run_model.FLIP_WEIGHTS
    spread = {}
    for edge in (0.0, 100e-12):
        figures = []
        for shift in (-2e-12, 0.0, 2e-12):
            parameters = ideal_parameters(
                load_capacitance=2e-12, array_capacitance=1e-12,
                **{f"charge_up_{row}": 2e-15 * w / 16 for row, w in enumerate(weights)},
                **{f"charge_down_{row}": -2e-15 * w / 16 for row, w in enumerate(weights)},
                **{f"delay_up_{row}": 400e-12 + shift for row in range(len(weights))},
                **{f"delay_down_{row}": 430e-12 + shift for row in range(len(weights))},
                **{f"edge_up_{row}": edge for row in range(len(weights))},
                **{f"edge_down_{row}": edge for row in range(len(weights))})
            result, _ = run_model.sine_sfdr(write(tmp_path, parameters, "shifted.txt"), str(tmp_path), image)
            figures.append(result["sfdr_dbc"])
        spread[edge] = max(figures) - min(figures)
    assert spread[0.0] > 0.2
    assert spread[100e-12] < 0.01


def test_a_ramp_that_starts_before_the_clock_edge_stops_the_model(tmp_path, image):
    parameters = ideal_parameters(**{f"edge_up_{row}": 10e-12 for row in range(len(run_model.FLIP_WEIGHTS))})
    with pytest.raises(MeasurementError):
        run_model.sine_sfdr(write(tmp_path, parameters), str(tmp_path), image)
    assert "its ramp starts before the clock edge" in (tmp_path / "model_play.log").read_text()


def test_a_ramp_that_ends_after_the_next_clock_edge_stops_the_model(tmp_path, image):
    late = {f"delay_down_{row}": 1.9e-9 for row in range(len(run_model.FLIP_WEIGHTS))}
    late.update({f"edge_down_{row}": 200e-12 for row in range(len(run_model.FLIP_WEIGHTS))})
    with pytest.raises(MeasurementError):
        run_model.sine_sfdr(write(tmp_path, ideal_parameters(**late)), str(tmp_path), image)
    assert "its ramp ends after the next clock edge" in (tmp_path / "model_play.log").read_text()


def test_a_negative_edge_time_fails():
    with pytest.raises(MeasurementError):
        run_model.check(ideal_parameters(edge_down_2=-1e-12), "ideal")


def test_ramps_leave_no_current_behind(tmp_path, image):
    # 400 full-scale toggles with unequal edges up and down, then code 512 held: the output must be
    # exactly one LSB into 25 ohm, so no ramp may leave a part of its current behind
    weights = range(len(run_model.FLIP_WEIGHTS))
    parameters = ideal_parameters(**{f"delay_up_{row}": 400e-12 for row in weights},
                                  **{f"delay_down_{row}": 430e-12 for row in weights},
                                  **{f"edge_up_{row}": 97.3331e-12 for row in weights},
                                  **{f"edge_down_{row}": 151.7777e-12 for row in weights})
    codes = [0, 1023] * 200 + [512] * 12
    samples = run_model.play(write(tmp_path, parameters), codes, str(tmp_path), len(codes) - 8, 4, image=image)
    assert samples == pytest.approx(UNIT * 25, rel=1e-6)


def test_tt_parameters_meet_the_linearity_row(tmp_path, image):
    parameters = run_model.read_parameters(TT_PARAMETERS)
    figures = run_model.linearity_yield(write(tmp_path, parameters), nominal_of(parameters), MEASURED_SIGMA_PCT,
                                        str(tmp_path), image)
    assert figures["lin_yield_pct"] >= 95


def test_binary_cells_four_percent_low_fail_the_linearity_row(tmp_path, image):
    parameters = run_model.read_parameters(TT_PARAMETERS)
    for bit in range(len(static.BINARY_WEIGHTS)):
        parameters[f"current_{static.UNARY + bit}"] *= 0.96
    figures = run_model.linearity_yield(write(tmp_path, parameters), nominal_of(parameters), MEASURED_SIGMA_PCT,
                                        str(tmp_path), image)
    assert figures["lin_yield_pct"] < 95


def test_yield_counts_inl_and_dnl_failures_apart():
    line = np.arange(1024, dtype=float)
    inl_only = line + 1.6 * np.sin(np.pi * line / 1023)
    dnl_only = line.copy()
    dnl_only[512:] += 0.6
    dnl_only *= 1023 / dnl_only[-1]
    figures = run_model.linearity(np.array([line, inl_only, dnl_only, line]))
    assert figures["lin_yield_pct"] == 50.0
    assert figures["inl_p95_lsb"] > 1.0
    assert figures["dnl_p95_lsb"] > 0.3
    figures = run_model.linearity(np.array([dnl_only, line, line, inl_only]))
    assert figures["lin_yield_pct"] == 50.0


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_model.read_parameters(str(tmp_path / "none.txt"))


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    text = open(TT_PARAMETERS).read().replace("current_5 ", "current_5 x")
    path.write_text(text)
    with pytest.raises(MeasurementError):
        run_model.read_parameters(str(path))


def test_a_parameter_file_short_of_a_line_fails(tmp_path):
    lines = [line for line in open(TT_PARAMETERS) if not line.startswith("charge_down_2 ")]
    path = tmp_path / "short.txt"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        run_model.read_parameters(str(path))


def test_the_model_itself_stops_on_a_short_or_garbled_file(tmp_path, image):
    good = write(tmp_path, ideal_parameters())
    lines = open(good).read().splitlines(keepends=True)
    for name, text in (("short.txt", "".join(lines[:-1])), ("garbled.txt", "".join(lines).replace("period 2", "period x"))):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasurementError):
            run_model.play(str(path), [512] * 20, str(tmp_path), 5, 10, image=image)


def test_a_code_out_of_range_stops_the_model(tmp_path, image):
    with pytest.raises(MeasurementError):
        run_model.play(write(tmp_path, ideal_parameters()), [512] * 10 + [1024] + [0] * 9, str(tmp_path), 5, 10,
                       image=image)


def test_the_decoder_turns_on_the_first_m_unary_cells(tmp_path):
    bench = tmp_path / "decoder_bench.sv"
    bench.write_text("""
module decoder_bench;
    logic [9:0] code;
    logic [62:0] unary;
    logic [3:0] binary;
    int errors = 0;
    dac_model_decoder dut (.code(code), .unary(unary), .binary(binary));
    initial begin
        for (int c = 0; c < 1024; c++) begin
            code = c;
            #1;
            for (int k = 0; k < 63; k++) if (unary[k] !== (k < c / 16)) errors++;
            if (binary !== c % 16) errors++;
        end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
""")
    image = str(tmp_path / "decoder.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "decoder_bench", "-o", image, run_model.SOURCE, str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    assert "errors = 0" in run.stdout


def test_the_nominal_header_drops_every_mismatch_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss sample 3\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=3 method=gear\n")
    path, had = blocks.nominal_header(str(header), str(tmp_path))
    assert had
    assert open(path).read() == ("* the corner's header without its mismatch sections\n* ss sample 3\n"
                                 ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                                 ".lib /kit/cornerDIO.lib dio_ss\n.option seed=3 method=gear\n")
    again = tmp_path / "again"
    again.mkdir()
    _, had = blocks.nominal_header(path, str(again))
    assert not had


class FakeRuns:
    """Stands in for ngspice in the block runs: writes each run's log and record into the folder it is
    given, and lists the runs with the header each deck includes."""

    def __init__(self, fail=()):
        self.runs = []
        self.fail = fail

    def __call__(self, folder, name, text):
        if name in self.fail:
            raise MeasurementError(f"{name}: ngspice exited with 1")
        header = text.splitlines()[1].split()[1]
        self.runs.append((folder, name, os.path.basename(header)))
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(f"{name} run in {folder}\n")
        record = "cells.txt" if name.startswith("model_cells") else f"{name}.txt" if name == "model_flips" else None
        if record:
            with open(os.path.join(folder, record), "w") as handle:
                handle.write(f"{name} record of {folder}\n")


def sample_folders(tmp_path, monkeypatch, count, mismatch=True, fail=()):
    """Block runs of `count` samples of one corner, each in its own run folder, as the model bench and
    the sine bench make them."""
    fake = FakeRuns(fail)
    monkeypatch.setattr(blocks, "run", fake)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt dac_array\n.ends\n")
    folders = []
    for sample in range(1, count + 1):
        folder = tmp_path / f"sample_{sample}"
        folder.mkdir()
        header = folder / "header.spice"
        section = "mos_tt_mismatch" if mismatch else "mos_tt"
        header.write_text(f"* tt sample {sample}\n.lib /kit/cornerMOSlv.lib {section}\n.option seed={sample}\n")
        assert blocks.block_runs(str(folder), str(header), str(netlist)) == mismatch
        folders.append(str(folder))
    return fake, folders


def test_every_sample_makes_its_block_runs_in_its_own_folder(tmp_path, monkeypatch):
    fake, folders = sample_folders(tmp_path, monkeypatch, 3)
    runs = [("model_cells_nominal", "header_nominal.spice"), ("model_cells", "header.spice"),
            ("model_admittance", "header_nominal.spice"), ("model_flips", "header_nominal.spice")]
    assert fake.runs == [(folder, name, header) for folder in folders for name, header in runs]
    for folder in folders:
        for name, _ in runs:
            assert open(os.path.join(folder, f"{name}.log")).read() == f"{name} run in {folder}\n"
        for record in ("model_cells_nominal.txt", "model_cells.txt", "model_flips.txt"):
            assert open(os.path.join(folder, record)).read().endswith(f"record of {folder}\n")
        assert not os.path.exists(os.path.join(folder, "cells.txt"))
    # nothing is left outside the run folders for another run to read
    assert sorted(os.listdir(tmp_path)) == ["netlist.spice", "sample_1", "sample_2", "sample_3"]


def test_a_run_without_mismatch_makes_no_second_cell_run(tmp_path, monkeypatch):
    fake, folders = sample_folders(tmp_path, monkeypatch, 1, mismatch=False)
    assert [name for _, name, _ in fake.runs] == ["model_cells_nominal", "model_admittance", "model_flips"]


def test_a_failed_block_run_stops_the_sample(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        sample_folders(tmp_path, monkeypatch, 1, fail=("model_admittance",))


def test_the_block_decks_read_the_run_folder_and_cells_and_write_into_the_run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    header, netlist = str(folder / "header_nominal.spice"), str(folder / "cells.spice")
    for text in (blocks.admittance_deck(header, netlist), blocks.flips_deck(header, netlist),
                 cell_bench.deck(header, netlist)):
        for line in text.splitlines():
            if line.lower().startswith(".include"):
                path = line.split()[1]
                assert path in (header, netlist) or os.path.dirname(path) == os.path.join(blocks.ROOT, "cells")
            if line.lower().startswith("wrdata"):
                assert "/" not in line.split()[1]


def test_the_bench_load_is_read_from_the_whole_dac_environment(tmp_path):
    conductance, capacitance = blocks.bench_load()
    assert conductance == pytest.approx(1 / 25)
    assert capacitance == pytest.approx(2e-12, rel=1e-9)
    env = tmp_path / "env.inc"
    env.write_text("RLOADP ioutp 0 25\n")
    with pytest.raises(MeasurementError):
        blocks.bench_load(str(env))


def test_an_admittance_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "admittance.log"
    log.write_text("array_conductance = 1e-7\narray_capacitance = 9e-13\ncell_conductance = 4e-8\n")
    with pytest.raises(MeasurementError):
        blocks.echoed(str(log), blocks.ADMITTANCE_NAMES)


def test_a_full_scale_step_relaxes_with_the_output_pole(tmp_path, image):
    capacitance = 3e-12
    parameters = ideal_parameters(load_capacitance=2e-12, array_capacitance=capacitance - 2e-12,
                                  delay_up_4=100e-12, delay_up_3=100e-12, delay_up_2=100e-12,
                                  delay_up_1=100e-12, delay_up_0=100e-12)
    samples = run_model.play(write(tmp_path, parameters), [0] * 8 + [1023] * 4, str(tmp_path), 8, 2, points=40,
                             image=image)
    time = np.arange(len(samples)) * 50e-12
    tau = capacitance * 25
    expected = 1023 * UNIT * 25 * (1 - np.exp(-np.clip(time - 100e-12, 0, None) / tau))
    # v_n falls while v_p rises, so v_diff moves from -FS to +FS around the same pole
    assert samples - samples[0] == pytest.approx(2 * expected, abs=1e-7)


def test_a_switching_charge_moves_v_diff_by_charge_over_capacitance(tmp_path, image):
    capacitance = 2e-12
    parameters = ideal_parameters(load_capacitance=capacitance, delay_up_4=10.5e-12, charge_up_4=10e-15)
    samples = run_model.play(write(tmp_path, parameters), [0] * 8 + [16] * 4, str(tmp_path), 8, 1, points=2000,
                             image=image)
    # samples 1 ps apart from the edge, the cell moves at 10.5 ps
    decay = np.exp(-0.5e-12 / (capacitance * 25))
    side = 16 * UNIT * 25
    expected = 2 * side * (1 - decay) + 10e-15 / capacitance * decay
    assert samples[11] - samples[10] == pytest.approx(expected, rel=1e-6)
