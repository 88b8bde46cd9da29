import copy
import json

import pytest

from geometrysizer import performance, spice
from geometrysizer.performance import PerformanceError


@pytest.fixture
def measurement(cases):
    return json.loads((cases / "performance_measurement.json").read_text())


def without(data, dotted):
    data = copy.deepcopy(data)
    *parents, last = dotted.split(".")
    where = data
    for key in parents:
        where = where[key]
    del where[last]
    return data


def fake_ngspice(folder, script):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return folder


# arithmetic

@pytest.mark.parametrize("values", [[0.30, 0.25, 0.40], [0.40, 0.30, 0.25], [0.25, 0.40, 0.30]])
def test_median_of_odd_count(values):
    assert performance.median(values) == 0.30


@pytest.mark.parametrize("values", [[6.1, 5.9], [5.9, 6.1]])
def test_median_of_even_count(values):
    assert performance.median(values) == pytest.approx(6.0)


@pytest.mark.parametrize("values", [[], [0.3, 0.0, 0.2], [0.3, -0.1], [float("nan"), 0.2]])
def test_median_refuses_bad_times(values):
    with pytest.raises(PerformanceError):
        performance.median(values)


def test_ratio_either_order():
    assert performance.ratio(6.0, 0.25) == 24.0
    assert performance.ratio(0.25, 6.0) == pytest.approx(1 / 24)


@pytest.mark.parametrize("numerator, denominator", [(6.0, 0.0), (0.0, 6.0), (6.0, -1.0), (float("inf"), 1.0)])
def test_ratio_refuses_bad_values(numerator, denominator):
    with pytest.raises(PerformanceError):
        performance.ratio(numerator, denominator)


def test_rate():
    assert performance.rate(40, 2.5) == 16.0
    with pytest.raises(PerformanceError):
        performance.rate(40, 0.0)


@pytest.mark.parametrize("values", [[-1.5, 2.8, 0.1], [2.8, 0.1, -1.5]])
def test_spread_either_order(values):
    assert performance.spread(values) == (-1.5, 2.8)


# agreement of the two ways

def test_equal_figures_agree():
    figures = {"idiff_ua": [-1.2, 0.4], "gm_us": [855.0, 855.1]}
    assert performance.disagreements(figures, copy.deepcopy(figures), [1, 2]) == []


def test_swapped_samples_disagree_either_way():
    loop = {"idiff_ua": [-1.2, 0.4], "gm_us": [855.0, 855.0]}
    separate = {"idiff_ua": [0.4, -1.2], "gm_us": [855.0, 855.0]}
    assert performance.disagreements(loop, separate, [1, 2]) == [(1, "idiff_ua", -1.2, 0.4), (2, "idiff_ua", 0.4, -1.2)]
    assert performance.disagreements(separate, loop, [1, 2]) == [(1, "idiff_ua", 0.4, -1.2), (2, "idiff_ua", -1.2, 0.4)]


def test_short_sample_list_fails():
    loop = {"idiff_ua": [-1.2, 0.4], "gm_us": [855.0, 855.0]}
    separate = {"idiff_ua": [-1.2], "gm_us": [855.0, 855.0]}
    with pytest.raises(PerformanceError, match="1 values of idiff_ua for 2 seeds"):
        performance.disagreements(loop, separate, [1, 2])


# machine facts

def test_cpu_model_read(tmp_path):
    path = tmp_path / "cpuinfo"
    path.write_text("processor\t: 0\nvendor_id\t: AuthenticAMD\nmodel name\t: AMD EPYC\n")
    assert performance.cpu_model(path) == "AMD EPYC"


def test_cpu_model_missing_fails(tmp_path):
    path = tmp_path / "cpuinfo"
    path.write_text("processor\t: 0\nvendor_id\t: AuthenticAMD\n")
    with pytest.raises(PerformanceError, match="no model name"):
        performance.cpu_model(path)
    with pytest.raises(PerformanceError, match="cannot read"):
        performance.cpu_model(tmp_path / "absent")


def test_load_average_read(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("1.02 0.67 0.38 4/190 10550\n")
    assert performance.load_average(path) == "1.02 0.67 0.38"


def test_load_average_garbled_fails(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("1.02\n")
    with pytest.raises(PerformanceError, match="cannot read"):
        performance.load_average(path)
    with pytest.raises(PerformanceError, match="cannot read"):
        performance.load_average(tmp_path / "absent")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(PerformanceError, match="cannot read the cell"):
        performance.measure(tmp_path / "run", cell=tmp_path / "absent.spice")


def test_printed_digits():
    assert performance.printed_digits() == 10


def test_unknown_digits_fail(monkeypatch):
    monkeypatch.setattr(spice, "SPICEINIT", "set num_threads=1\n")
    with pytest.raises(PerformanceError, match="no numdgt"):
        performance.printed_digits()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    page = tmp_path / "performance.md"
    with pytest.raises(PerformanceError, match="ngspice is not on PATH"):
        performance.report(page, tmp_path / "run", command="geometrysizer performance")
    assert not page.exists()


def test_garbled_ngspice_version_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo hello\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PerformanceError, match="did not name a version"):
        performance.ngspice_version()


def test_ngspice_without_figures_fails(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, 'echo "** ngspice-45 : stand-in"\n')
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    page = tmp_path / "performance.md"
    with pytest.raises(spice.SpiceError, match="no figure"):
        performance.report(page, tmp_path / "run", command="geometrysizer performance")
    assert not page.exists()


def test_report_needs_a_command(tmp_path):
    with pytest.raises(PerformanceError, match="name the command"):
        performance.report(tmp_path / "performance.md", tmp_path / "run", command="")


# page

def test_page_written(measurement, tmp_path):
    page = performance.write_page(measurement, tmp_path / "performance.md")
    text = page.read_text()
    assert text.startswith("# Performance\n\n## ngspice runner\n")
    assert "| one process per sample | 40 |" in text
    assert measurement["command"] in text
    assert "TODO" not in text


@pytest.mark.parametrize(
    "dotted", performance.REQUIRED + ("start.include_point.id_pmos_ua", "samples.separate_figures.gm_us")
)
def test_page_refuses_missing_measurement(measurement, tmp_path, dotted):
    page = tmp_path / "performance.md"
    with pytest.raises(PerformanceError):
        performance.write_page(without(measurement, dotted), page)
    assert not page.exists()


def test_page_refuses_zero_time(measurement, tmp_path):
    measurement["start"]["include_seconds"][2] = 0.0
    with pytest.raises(PerformanceError, match="positive"):
        performance.write_page(measurement, tmp_path / "performance.md")


def test_page_refuses_short_figure_list(measurement, tmp_path):
    measurement["samples"]["loop_figures"]["idiff_ua"].pop()
    with pytest.raises(PerformanceError, match="39 values of idiff_ua for 40 seeds"):
        performance.write_page(measurement, tmp_path / "performance.md")


def test_page_refuses_short_time_list(measurement, tmp_path):
    measurement["samples"]["separate_cpu"].pop()
    with pytest.raises(PerformanceError, match="39 entries in separate_cpu for 40 seeds"):
        performance.write_page(measurement, tmp_path / "performance.md")


def test_page_refuses_disagreeing_samples(measurement, tmp_path):
    measurement["samples"]["separate_figures"]["gm_us"][39] += 0.001
    with pytest.raises(PerformanceError, match="first at seed 40: gm_us"):
        performance.write_page(measurement, tmp_path / "performance.md")


def test_page_refuses_samples_without_mismatch(measurement, tmp_path):
    for way in ("loop_figures", "separate_figures"):
        measurement["samples"][way]["idiff_ua"] = [0.5] * 40
    with pytest.raises(PerformanceError, match="no mismatch was drawn"):
        performance.write_page(measurement, tmp_path / "performance.md")


def test_page_keeps_later_sections(measurement, tmp_path):
    page = tmp_path / "performance.md"
    page.write_text("# Performance\n\n## ngspice runner\n\nold figures\n\n## Layout check\n\nkept\n")
    text = performance.write_page(measurement, page).read_text()
    assert "old figures" not in text
    assert text.endswith("## Layout check\n\nkept\n")


def test_page_refuses_foreign_file(measurement, tmp_path):
    page = tmp_path / "performance.md"
    page.write_text("# Something else\n")
    with pytest.raises(PerformanceError, match="not this page"):
        performance.write_page(measurement, page)
    assert page.read_text() == "# Something else\n"


def test_one_sample_refused(tmp_path):
    with pytest.raises(PerformanceError, match="at least 2"):
        performance.measure(tmp_path / "run", samples=1)


# one short run on the kit

@pytest.mark.ngspice
def test_short_measurement(tmp_path):
    measurement = performance.measure(
        tmp_path / "run", library_runs=1, include_runs=1, samples=2, command="geometrysizer performance"
    )
    assert measurement["start"]["library_point"] == measurement["start"]["include_point"]
    assert measurement["samples"]["seeds"] == [1, 2]
    text = performance.write_page(measurement, tmp_path / "performance.md").read_text()
    assert "| one process, setseed and reset | 1 |" in text
