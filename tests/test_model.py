import os
import subprocess

import numpy as np
import pytest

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
    assert open(path).read() == ("* the corner's header without its mismatch sections\n"
                                 ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                                 ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1 method=gear\n")
    again = tmp_path / "again"
    again.mkdir()
    _, had = blocks.nominal_header(path, str(again))
    assert not had


def test_two_samples_of_a_corner_get_the_same_nominal_header(tmp_path):
    texts = []
    for sample in (1, 2):
        folder = tmp_path / f"s{sample}"
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(f"* tt sample {sample}\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed={sample}\n")
        path, _ = blocks.nominal_header(str(header), str(folder))
        texts.append(open(path).read())
    assert texts[0] == texts[1]


def test_a_deck_is_written_out_but_for_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    inner = tmp_path / "inner.sp"
    inner.write_text("R1 a b 1k\n")
    outer = tmp_path / "outer.sp"
    outer.write_text(f".include {inner}\nC1 a 0 1p\n")
    text = blocks.written_out(f'* deck\n.include "{outer}"\n.include /kit/models.lib\n.end')
    assert text == "R1 a b 1k\nC1 a 0 1p\n.include /kit/models.lib\n.end"
    outer.write_text(f"* the cells of another bench\n.include {inner}\nC1 a 0 1p\n")
    assert blocks.written_out(f'* deck\n.include "{outer}"\n.include /kit/models.lib\n.end') == text
    outer.write_text(f".include {inner}\nC1 a 0 2p\n")
    assert blocks.written_out(f'* deck\n.include "{outer}"\n.include /kit/models.lib\n.end') != text


class FakeRuns:
    """Stands in for ngspice in the block runs: writes each run's log and record, and counts the runs."""

    def __init__(self, fail=()):
        self.runs = []
        self.fail = fail

    def __call__(self, folder, name, text):
        if name in self.fail:
            raise MeasurementError(f"{name}: ngspice exited with 1")
        self.runs.append((folder, name))
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(f"{name} run in {folder}\n")
        record = blocks.CORNER_RECORDS[name]
        if record:
            with open(os.path.join(folder, record), "w") as handle:
                handle.write(f"{name} record of {folder}\n")


def corner_folders(tmp_path, monkeypatch, netlists, fail=()):
    monkeypatch.setattr(blocks, "STORE", str(tmp_path / "store"))
    fake = FakeRuns(fail)
    monkeypatch.setattr(blocks, "run", fake)
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    folders = []
    for number, netlist_text in enumerate(netlists):
        folder = tmp_path / f"run{number}"
        folder.mkdir()
        netlist = tmp_path / f"netlist{number}.spice"
        netlist.write_text(netlist_text)
        folders.append((str(folder), blocks.corner_runs(str(folder), str(header), str(netlist))))
    return fake, folders


def test_a_second_sample_copies_the_corner_runs_of_the_first(tmp_path, monkeypatch):
    fake, folders = corner_folders(tmp_path, monkeypatch, [".subckt dac_array\n.ends\n"] * 2)
    first, second = folders
    assert [name for _, name in fake.runs] == list(blocks.CORNER_RUNS)
    assert {folder for folder, _ in fake.runs} == {first[0]}
    assert first[1] == second[1] == first[0]
    for name, record in blocks.CORNER_RECORDS.items():
        assert open(os.path.join(second[0], f"{name}.log")).read() == f"{name} run in {first[0]}\n"
        if record:
            assert open(os.path.join(second[0], record)).read() == f"{name} record of {first[0]}\n"


def test_another_netlist_makes_its_own_corner_runs(tmp_path, monkeypatch):
    fake, folders = corner_folders(tmp_path, monkeypatch, [".subckt dac_array\n.ends\n", ".subckt dac_array\nR1 a b 1\n.ends\n"])
    assert len(fake.runs) == 2 * len(blocks.CORNER_RUNS)
    assert folders[1][1] == folders[1][0]


def test_a_failed_corner_run_leaves_nothing_to_copy(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        corner_folders(tmp_path, monkeypatch, [".subckt dac_array\n.ends\n"], fail=("model_flips",))
    assert not [entry for entry in os.listdir(tmp_path / "store") if not entry.endswith(".lock")]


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
