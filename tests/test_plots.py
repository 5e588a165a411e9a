import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dormsar.measure import RecordError

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import plot_conversion  # noqa: E402
import plot_spectrum  # noqa: E402
import plot_transfer  # noqa: E402
import power_split  # noqa: E402

LENGTH = 4096
CYCLES = 1997


def quantized_sine(bits, amplitude_fraction=0.999, noise=0.0, seed=1):
    index = np.arange(LENGTH)
    full = 2 ** bits
    wave = (full / 2) * (1 + amplitude_fraction * np.sin(2 * math.pi * CYCLES * index / LENGTH + 0.3))
    wave += np.random.default_rng(seed).normal(0, noise, LENGTH)
    return np.clip(np.floor(wave), 0, full - 1)


def write_model_corner(folder, sndr_db, noise=0.3, log="command.log"):
    folder.mkdir(parents=True)
    codes = quantized_sine(10, noise=noise)
    inputs = 0.8 * np.sin(2 * math.pi * CYCLES * np.arange(LENGTH) / LENGTH + 0.3)
    rows = [f"{index},{level:.6f},{int(code)}" for index, (level, code) in enumerate(zip(inputs, codes))]
    (folder / "sndr_record.csv").write_text("index,input_v,code\n" + "\n".join(rows) + "\n")
    (folder / log).write_text(f"sndr_db = {sndr_db}\namplitude_v = 0.797\nalpha = 0.9974\n")


def write_model_draw(folder, dnl_max_lsb):
    folder.mkdir(parents=True)
    dnl = np.zeros(1022)
    dnl[100] = dnl_max_lsb
    rows = [f"{code},{value},{value / 2}" for code, value in zip(range(1, 1023), dnl)]
    (folder / "transfer.csv").write_text("code,dnl_lsb,inl_lsb\n" + "\n".join(rows) + "\n")
    (folder / "command.log").write_text(f"dnl_max_lsb = {dnl_max_lsb}\n")


def run_script(name, *arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / name), *map(str, arguments)],
                          capture_output=True, text=True)


# spectrum SNDR and levels
def test_ideal_10_bit_sine():
    sndr, signal_bin = plot_spectrum.spectrum_sndr(quantized_sine(10))
    assert sndr == pytest.approx(61.9, abs=0.5)
    assert signal_bin == CYCLES


def test_one_bit_less_costs_6_db():
    step = plot_spectrum.spectrum_sndr(quantized_sine(10))[0] - plot_spectrum.spectrum_sndr(quantized_sine(9))[0]
    assert step == pytest.approx(6.02, abs=0.3)


def test_spectrum_agrees_with_the_sine_fit():
    from dormsar.measure import sndr_db
    codes = quantized_sine(10, amplitude_fraction=0.9, noise=0.7)
    assert plot_spectrum.spectrum_sndr(codes)[0] == pytest.approx(sndr_db(codes, CYCLES), abs=0.01)


@pytest.mark.parametrize("fraction, expected", [(0.999, -0.0087), (0.5, -6.0206)])
def test_level_in_dbfs(fraction, expected):
    bins, level = plot_spectrum.spectrum(quantized_sine(10, amplitude_fraction=fraction))
    assert level[CYCLES] == pytest.approx(expected, abs=0.02)
    assert np.argmax(level[1:]) + 1 == CYCLES


def test_enob_of_ideal_sndr():
    assert plot_spectrum.enob(61.96) == pytest.approx(10, abs=1e-3)


@pytest.mark.parametrize("codes", [[], list(range(40)), [512.0] * 63 + [float("nan")] * 65])
def test_spectrum_refuses_short_or_garbled(codes):
    with pytest.raises(RecordError):
        plot_spectrum.spectrum_sndr(codes)


def test_spectrum_refuses_an_error_free_record():
    wave = 512 + 400 * np.sin(2 * math.pi * CYCLES * np.arange(LENGTH) / LENGTH)
    with pytest.raises(RecordError, match="unbounded"):
        plot_spectrum.spectrum_sndr(wave)


# run folders
def test_worst_corner_is_picked_in_both_orders(tmp_path):
    for first, second in ((55.0, 60.0), (60.0, 55.0)):
        bench = tmp_path / f"run_{first:.0f}" / "spec" / "model"
        write_model_corner(bench / "ss_hot", first)
        write_model_corner(bench / "tt", second, log="run.log")
        result = run_script("plot_spectrum.py", bench, "--plot", tmp_path / "spectrum.png")
        assert result.returncode == 0, result.stderr
        expected = "ss_hot" if first < second else "tt"
        assert f"worst corner {expected}: bench 55.00 dB" in result.stdout


def test_worst_draw_is_picked_in_both_orders(tmp_path):
    for first, second in ((0.3, 0.6), (0.6, 0.3)):
        bench = tmp_path / f"run_{first}" / "spec" / "model"
        write_model_draw(bench / "tt_sample_1", first)
        write_model_draw(bench / "tt_sample_2", second)
        result = run_script("plot_transfer.py", bench, "--plot", tmp_path / "transfer.png")
        assert result.returncode == 0, result.stderr
        expected = 1 if first > second else 2
        assert f"worst draw tt_sample_{expected}: dnl_max_lsb 0.6000" in result.stdout


def test_draws_are_not_taken_as_corners(tmp_path):
    bench = tmp_path / "spec" / "model"
    write_model_draw(bench / "tt_sample_1", 0.3)
    with pytest.raises(RecordError, match="no corners"):
        plot_spectrum.run_folders(bench, samples=False)


@pytest.mark.parametrize("damage", ["cut", "swap", "letters", "no_log", "no_figure", "bad_figure"])
def test_spectrum_script_fails_on_garbled_input(tmp_path, damage):
    bench = tmp_path / "spec" / "model"
    corner = bench / "tt"
    write_model_corner(corner, 60.0)
    record = corner / "sndr_record.csv"
    lines = record.read_text().splitlines()
    if damage == "cut":
        record.write_text("\n".join(lines[:2000]) + "\n2000,0.1")
    elif damage == "swap":
        record.write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]))
    elif damage == "letters":
        record.write_text("\n".join([*lines[:9], "8,0.1,abc", *lines[10:]]))
    elif damage == "no_log":
        (corner / "command.log").unlink()
    elif damage == "no_figure":
        (corner / "command.log").write_text("amplitude_v = 0.797\nalpha = 0.9974\n")
    else:
        (corner / "command.log").write_text("sndr_db = nan\namplitude_v = 0.797\nalpha = 0.9974\n")
    result = run_script("plot_spectrum.py", bench, "--plot", tmp_path / "spectrum.png")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not (tmp_path / "spectrum.png").exists()


def test_spectrum_script_fails_on_a_missing_run(tmp_path):
    result = run_script("plot_spectrum.py", tmp_path / "nothing", "--plot", tmp_path / "spectrum.png")
    assert result.returncode != 0
    assert "is not a run folder" in result.stderr


@pytest.mark.parametrize("keep", [slice(0, 1000), slice(1, None)])
def test_transfer_refuses_missing_codes(tmp_path, keep):
    folder = tmp_path / "tt_sample_1"
    write_model_draw(folder, 0.4)
    path = folder / "transfer.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *lines[1:][keep]]) + "\n")
    with pytest.raises(RecordError, match="codes must run"):
        plot_transfer.read_transfer(folder)


def test_run_label_names_run_and_draw():
    folder = Path("/x/build/signoff/w_model/spec/model/tt_sample_7")
    assert plot_spectrum.run_label(folder) == "run w_model, tt draw 7"
    assert plot_spectrum.run_label(folder.parent / "ss_cold") == "run w_model, ss_cold"


# one conversion
def conversion_table(lengths):
    """clk every 200 ns from 100 ns, conv from 1 ns after each edge for the given lengths, dout at 5."""
    time = np.arange(0, 200e-9 * (len(lengths) + 1), 0.1e-9)
    clk = np.where(((time - 100e-9) % 200e-9 < 100e-9) & (time >= 100e-9), 1.8, 0.0)
    conv = np.zeros_like(time)
    for number, length in enumerate(lengths):
        start = 100e-9 + number * 200e-9 + 1e-9
        conv[(time >= start) & (time < start + length)] = 1.8
    table = {"time": time, "clk": clk, "xdut.conv": conv}
    for bit in range(10):
        table[f"dout{bit}"] = np.full_like(time, 1.8 if bit in (0, 2) else 0.0)
    return table


def test_middle_conversion():
    edge, start, stop, code = plot_conversion.middle_conversion(conversion_table([80e-9, 90e-9, 120e-9, 70e-9,
                                                                                   100e-9]), 0.9)
    assert edge == pytest.approx(500e-9, abs=0.2e-9)
    assert start - edge == pytest.approx(1e-9, abs=0.2e-9)
    assert stop - start == pytest.approx(120e-9, abs=0.2e-9)
    assert code == 5


def test_too_few_conversions_fail():
    with pytest.raises(RecordError, match="at least 3"):
        plot_conversion.middle_conversion(conversion_table([80e-9, 90e-9]), 0.9)


def test_missing_header_fails(tmp_path):
    with pytest.raises(RecordError, match="no run header"):
        plot_conversion.supply(tmp_path)


# power split netlists
TOP_TEXT = (SCRIPTS.parent / "circuit/dormsar.sp").read_text()


def test_blocks_get_their_own_vdda():
    lines = power_split.split_top(TOP_TEXT)
    assert lines[0].startswith("* Generated by scripts/power_split.py")
    nodes = {line.split()[0]: line.split() for line in lines if line[:1] == "X"}
    for block, instances in power_split.BLOCKS.items():
        for instance in instances:
            assert f"vdda_{block}" in nodes[instance]
    assert not any("vdda" in words for words in nodes.values())
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[-3:] == ["vdda_sampler", "vdda_core", "vdda_bias"]


@pytest.mark.parametrize("old, new", [("Xcore topp", "Xcomparator topp"),
                                      ("vdda vss core", "vdda vdda core")])
def test_unexpected_top_fails(old, new):
    with pytest.raises(RecordError):
        power_split.split_top(TOP_TEXT.replace(old, new))


def test_fixture_feeds_each_block():
    lines = power_split.split_fixture((SCRIPTS.parent / "bench/fixture/power.sp").read_text())
    dut = next(line for line in lines if line.startswith("Xdut"))
    assert dut.split()[-4:] == ["vdda_sampler", "vdda_core", "vdda_bias", "dormsar"]
    for block in power_split.BLOCKS:
        assert f"V{block} vdda_{block} 0 {{vdd}}" in lines


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RecordError, match="kit file"):
        power_split.write_split(tmp_path / "split")


def test_schematic_core_is_refused():
    cases = Path(__file__).parent / "cases"
    power_split.require_extracted_core(cases / "core_extracted.spice")
    with pytest.raises(RecordError, match="schematic blocks"):
        power_split.require_extracted_core(cases / "core_schematic.spice")


@pytest.mark.parametrize("text, seconds", [("500n", 500e-9), ("1.5u", 1.5e-6), ("2e-9", 2e-9)])
def test_deck_times(text, seconds):
    assert power_split.spice_seconds(text) == pytest.approx(seconds)


def test_unreadable_deck_time_fails():
    with pytest.raises(RecordError):
        power_split.spice_seconds("soon")
