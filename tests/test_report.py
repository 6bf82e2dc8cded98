"""Closed-form error histograms."""

import hashlib
import re

import numpy
import pytest

from deltanoise import cli, report
from deltanoise.report import ReportError

HEADER = ["point", "status", "reason", "net", "set", "peak_error_rise_pct", "peak_error_fall_pct", "width_error_rise_pct",
          "width_error_fall_pct", "peak_time_error_rise_pct", "peak_time_error_fall_pct"]


def row(point, status="ok", peak=(1.0, -1.0), width=(2.0, -2.0), peak_time=(0.5, -0.5), net="victim_2agg", dset="tt"):
    reason = {"ok": "", "failed": "ngspice stopped", "refused": "no settled victim"}[status]
    values = [*peak, *width, *peak_time] if status == "ok" else [""] * 6
    return [point, status, reason, net, dset, *values]


def standard_rows():
    """Three ok points with unequal errors, then one failed and one refused."""
    return [row(0, peak=(3.5, -2.0), width=(4.0, 1.0), peak_time=(-1.5, 0.5)),
            row(1, peak=(-12.25, 6.0), width=(-3.0, 2.5), peak_time=(2.0, -0.25)),
            row(2, peak=(1.0, -8.75), width=(0.5, -6.0), peak_time=(0.0, 1.25)),
            row(3, "failed"),
            row(4, "refused")]


def write(folder, rows, header=HEADER):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "closed_form.csv"
    path.write_text("\n".join(",".join(str(value) for value in line) for line in [header, *rows]) + "\n")
    return path


def panel_texts(table, bound_pct=10.0):
    chart = report.figure(table, bound_pct)
    return [[text.get_text() for text in panel.texts] for panel in chart.axes], [text.get_text() for text in chart.texts]


# Reading

def test_read_keeps_ok_rows_and_counts_the_others(tmp_path):
    table = report.read(write(tmp_path / "rcnom_n20_seed7", standard_rows()))
    print(f"net {table.net}, set {table.set}, sample {table.sample}, counts {table.counts}")
    assert (table.net, table.set, table.sample) == ("victim_2agg", "tt", "rcnom_n20_seed7")
    assert table.counts == {"ok": 3, "failed": 1, "refused": 1}
    assert table.errors["peak_error_rise_pct"] == [3.5, -12.25, 1.0]
    assert table.errors["peak_time_error_fall_pct"] == [0.5, -0.25, 1.25]


def test_read_ignores_extra_columns(tmp_path):
    rows = [[*line, "extra"] for line in standard_rows()]
    table = report.read(write(tmp_path / "sample", rows, [*HEADER, "corner"]))
    assert table.counts["ok"] == 3


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "sample" / "closed_form.csv"
    with pytest.raises(ReportError, match="closed_form.csv: No such file"):
        report.draw(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("column", ["status", "net", "peak_error_fall_pct", "peak_time_error_rise_pct"])
def test_missing_column_is_refused(tmp_path, column):
    index = HEADER.index(column)
    rows = [line[:index] + line[index + 1:] for line in standard_rows()]
    header = HEADER[:index] + HEADER[index + 1:]
    path = write(tmp_path / "sample", rows, header)
    with pytest.raises(ReportError, match=f"{re.escape(str(path))}: missing column {column}"):
        report.read(path)


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "sample" / "closed_form.csv"
    path.parent.mkdir()
    path.write_text("")
    with pytest.raises(ReportError, match="missing column point"):
        report.read(path)


def test_header_without_rows_is_refused(tmp_path):
    with pytest.raises(ReportError, match="no point"):
        report.read(write(tmp_path / "sample", []))


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "1.5%"])
def test_value_that_is_not_a_number_in_an_ok_row_is_refused(tmp_path, text):
    rows = standard_rows()
    rows[1][HEADER.index("width_error_fall_pct")] = text
    path = write(tmp_path / "sample", rows)
    with pytest.raises(ReportError, match=f"{re.escape(str(path))}: line 3 \\(point 1\\): width_error_fall_pct is '{text}', not a number"):
        report.read(path)


def test_short_row_is_refused(tmp_path):
    rows = standard_rows()
    rows[2] = rows[2][:-1]
    with pytest.raises(ReportError, match="line 4 \\(point 2\\): 11 fields expected"):
        report.read(write(tmp_path / "sample", rows))


def test_long_row_is_refused(tmp_path):
    rows = standard_rows()
    rows[0].append("7")
    with pytest.raises(ReportError, match="line 2 \\(point 0\\): 11 fields expected"):
        report.read(write(tmp_path / "sample", rows))


def test_unknown_status_is_refused(tmp_path):
    rows = standard_rows()
    rows[3][1] = "skipped"
    with pytest.raises(ReportError, match="status 'skipped' is not ok, failed or refused"):
        report.read(write(tmp_path / "sample", rows))


@pytest.mark.parametrize("key, change", [("net", dict(net="victim_3agg")), ("set", dict(dset="ss"))])
def test_rows_of_two_nets_or_sets_are_refused(tmp_path, key, change):
    # Put the other name on a failed row, because every row must name the same net and set
    rows = standard_rows()
    rows[3] = row(3, "failed", **change)
    path = write(tmp_path / "sample", rows)
    with pytest.raises(ReportError, match=f"{re.escape(str(path))}: rows name more than one {key}"):
        report.read(path)


def test_name_with_a_path_separator_is_refused(tmp_path):
    rows = [row(point, net="../victim") for point in range(3)]
    with pytest.raises(ReportError, match="net '../victim' is not a plain name"):
        report.read(write(tmp_path / "sample", rows))


# Panel text

@pytest.mark.parametrize("rise, fall", [
    ((1.5, -2.0, 6.0), (-6.0, 2.0, -1.5)),
    ((6.0, -2.0, 1.5), (-1.5, 2.0, -6.0)),
    ((-7.0, 6.5, 2.0), (2.0, 6.5, -7.0)),
    ((7.0, -6.5, -2.0), (-2.0, -6.5, 7.0)),
])
def test_worst_is_the_largest_magnitude_with_its_sign(tmp_path, rise, fall):
    rows = [row(point, peak=(up, down)) for point, (up, down) in enumerate(zip(rise, fall))]
    table = report.read(write(tmp_path / "sample", rows))
    panels, _ = panel_texts(table)
    expected = [max(values, key=abs) for values in (rise, fall)]
    print(f"rise {rise} and fall {fall} give {[text.splitlines()[1] for text, in panels[:2]]}")
    for (text,), worst, values in zip(panels[:2], expected, (rise, fall)):
        assert f"worst {worst:+.2f}%" in text
        assert f"median {sorted(values)[1]:+.2f}%" in text
        assert text.startswith("3 points")


def test_figure_names_counts_and_reported_errors(tmp_path):
    table = report.read(write(tmp_path / "rcnom_n20_seed7_glitch", standard_rows()))
    panels, figure_texts = panel_texts(table)
    print(f"figure text {figure_texts}")
    assert "3 ok, 1 failed, 1 refused" in figure_texts
    assert "worst -12.25%" in panels[0][0] and "worst -8.75%" in panels[1][0]
    assert "width worst +4.00%" in panels[2][0] and "time  worst +2.00%" in panels[2][0]
    assert "width worst -6.00%" in panels[3][0] and "time  worst +1.25%" in panels[3][0]

    chart = report.figure(table, 10.0)
    assert "victim_2agg" in chart.get_suptitle() and "tt" in chart.get_suptitle()
    assert "rcnom_n20_seed7_glitch" in chart.get_suptitle()

    # Draw the bound as two lines on the peak panels only
    for panel in chart.axes[:2]:
        assert sorted(line.get_xdata()[0] for line in panel.lines) == [-10.0, 10.0]
    for panel in chart.axes[2:]:
        assert not panel.lines
        assert "no bound" in panel.get_title()


def test_panels_share_a_range_per_row_and_keep_text_clear_of_the_plot(tmp_path):
    table = report.read(write(tmp_path / "sample", standard_rows()))
    chart = report.figure(table, 10.0)
    chart.canvas.draw()
    peak, lower = chart.axes[:2], chart.axes[2:]
    print(f"x ranges {[panel.get_xlim() for panel in chart.axes]}")
    assert peak[0].get_xlim() == peak[1].get_xlim() and lower[0].get_xlim() == lower[1].get_xlim()

    # Tick whole counts only, and set each text and legend beside its panel
    for panel in chart.axes:
        ticks = [tick for tick in panel.get_yticks() if panel.get_ylim()[0] <= tick <= panel.get_ylim()[1]]
        assert ticks and all(tick == round(tick) for tick in ticks), ticks
        frame = panel.get_window_extent()
        for text in panel.texts:
            assert text.get_window_extent().x0 > frame.x1
        legend = panel.get_legend()
        if legend is not None:
            assert legend.get_window_extent().x0 > frame.x1


def test_no_ok_point_is_written_as_such(tmp_path):
    table = report.read(write(tmp_path / "sample", [row(0, "failed"), row(1, "refused")]))
    panels, figure_texts = panel_texts(table)
    assert "0 ok, 1 failed, 1 refused" in figure_texts
    assert panels[0] == ["no ok point"] and panels[1] == ["no ok point"]


# Drawing

def test_draw_writes_the_same_png_twice(tmp_path):
    path = write(tmp_path / "runs" / "victim_2agg" / "tt" / "rcnom_n20_seed7", standard_rows())
    first = report.draw(path, tmp_path / "first")
    data = first.read_bytes()
    second = report.draw(path, tmp_path / "second")
    print(f"{first.name}: {len(data)} bytes, sha256 {hashlib.sha256(data).hexdigest()[:16]}")
    assert first == tmp_path / "first" / "closed_form_victim_2agg_tt_rcnom_n20_seed7.png"
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert second.read_bytes() == data
    assert b"matplotlib" not in data.lower()

    # Draw over the first file again, because a report is drawn anew after each comparison
    assert report.draw(path, tmp_path / "first").read_bytes() == data


@pytest.mark.parametrize("bound", [0.0, -10.0, float("nan"), float("inf")])
def test_bound_must_be_a_positive_number(tmp_path, bound):
    path = write(tmp_path / "sample", standard_rows())
    with pytest.raises(ReportError, match="not a positive number"):
        report.draw(path, tmp_path / "out", bound)


# Command

def test_main_draws_every_file_in_path_order(tmp_path, capsys):
    runs = tmp_path / "runs"
    for dset in ("tt", "ss"):
        rows = [line[:4] + [dset] + line[5:] for line in standard_rows()]
        write(runs / "victim_2agg" / dset / "rcnom_n20_seed7", rows)
    assert report.main(["--runs", str(runs), "--models", str(tmp_path / "models"), "--out", str(tmp_path / "reports")]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [f"wrote {tmp_path / 'reports' / f'closed_form_victim_2agg_{dset}_rcnom_n20_seed7.png'}"
                     for dset in ("ss", "tt")]


def test_main_refuses_two_files_for_one_png(tmp_path):
    runs = tmp_path / "runs"
    for net in ("victim_2agg", "victim_copy"):
        write(runs / net / "tt" / "rcnom_n20_seed7", standard_rows())
    with pytest.raises(ReportError, match="would overwrite"):
        report.main(["--runs", str(runs), "--models", str(tmp_path / "models"), "--out", str(tmp_path / "reports")])
    assert not (tmp_path / "reports").exists()


def test_main_draws_nothing_when_one_file_is_refused(tmp_path):
    runs = tmp_path / "runs"
    write(runs / "victim_2agg" / "ss" / "rcnom_n20_seed7", standard_rows())
    write(runs / "victim_2agg" / "tt" / "rcnom_n20_seed7", standard_rows(), HEADER[:-1])
    with pytest.raises(ReportError, match="missing column peak_time_error_fall_pct"):
        report.main(["--runs", str(runs), "--models", str(tmp_path / "models"), "--out", str(tmp_path / "reports")])
    assert not (tmp_path / "reports").exists()


def test_main_fails_when_no_file_is_found(tmp_path):
    (tmp_path / "runs" / "victim_2agg" / "tt" / "rcnom_n20_seed7").mkdir(parents=True)
    with pytest.raises(ReportError, match="no closed_form.csv found"):
        report.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "reports")])
    with pytest.raises(ReportError, match="no such folder"):
        report.main(["--runs", str(tmp_path / "absent"), "--out", str(tmp_path / "reports")])


def test_cli_prints_the_refusal(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    assert cli.main(["report", "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("deltanoise report: ") and "no closed_form.csv found" in error


# Surrogate errors

def test_surrogate_errors_are_drawn_from_the_stored_file(tmp_path):
    from deltanoise import surrogate

    keys = [key for key, *_ in surrogate.target_keys()]
    sampled = {key: numpy.linspace(50.0, 250.0, 30) for key in keys}
    errors = surrogate.Errors("victim_2agg", "tt", "rcnom_n120_seed7", sampled, {key: sampled[key] * 1.01 for key in keys})
    models = tmp_path / "models" / "victim_2agg" / "tt" / "rcnom_n120_seed7"
    models.mkdir(parents=True)
    surrogate.write_errors(models / surrogate.ERRORS_FILE, errors)
    write(tmp_path / "runs" / "victim_2agg" / "tt" / "rcnom_n4_seed7", standard_rows())
    out = tmp_path / "reports"
    assert report.main(["--runs", str(tmp_path / "runs"), "--models", str(tmp_path / "models"), "--out", str(out)]) == 0
    assert (out / "surrogate_victim_2agg_tt_rcnom_n120_seed7.png").stat().st_size > 10000


def test_garbled_surrogate_errors_stop_the_report(tmp_path):
    from deltanoise import surrogate

    models = tmp_path / "models" / "victim_2agg" / "tt" / "rcnom_n120_seed7"
    models.mkdir(parents=True)
    (models / surrogate.ERRORS_FILE).write_text("net,set\nx,y\n")
    write(tmp_path / "runs" / "victim_2agg" / "tt" / "rcnom_n4_seed7", standard_rows())
    with pytest.raises(surrogate.FitError):
        report.main(["--runs", str(tmp_path / "runs"), "--models", str(tmp_path / "models"), "--out", str(tmp_path / "reports")])
