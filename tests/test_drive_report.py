# ----------------------------------------------------------------------------
# test_drive_report.py: the drive report from a sign-off run's files
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from folio import drive_report
from folio.drive_report import Figures, ReportError, document

ROOT = Path(__file__).resolve().parents[1]


def inputs(folder, drop=None):
    """A report.json, values table and bench outputs of the shape a run leaves."""
    drivers = drive_report.DRIVERS.values()
    rows = []
    for corner in ("tt", "ss"):
        names = [f"outdrv_{d.prefix}" for d in drivers] + sorted({d.kit_rows for d in drivers})
        for name in names:
            for figure, value in (("sink", 19.2), ("source", 18.9), ("sink_vol", 8.1),
                                  ("source_voh", 6.5), ("pad_cap", 150.0)):
                rows.append((f"{name}_{figure}", corner, value))
        for d in drivers:
            for edge in ("rise", "fall"):
                rows.append((f"{d.row}_{edge}_delay_{corner}", corner, 2.5))
                rows.append((f"{d.row}_{edge}_slew", corner, 3.0))
    rows = [row for row in rows if row[:2] != drop]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{r},{c},{v},x,layout\n" for r, c, v in rows))
    (folder / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN",
                                                    "name": "folio"}))
    prefixes = [d.prefix for d in drivers]
    corner = {"point_slew_ns": 0.5, "point_load_pf": 15.0}
    corner.update({f"{l}_{a}_{k}_ns": 1.0 for l in prefixes for a in ("pg", "ng")
                   for k in ("delay", "transition")})
    benches = folder / "benches"
    (benches / "sta").mkdir(parents=True)
    (benches / "disable_arcs.json").write_text(json.dumps({"corners": {"tt": corner,
                                                                       "ss": corner}}))
    sta = {f"{l}_{e}_{k}": 2.6 for l in prefixes for e in ("rise", "fall")
           for k in ("delay", "slew")}
    (benches / "sta/sta.json").write_text(json.dumps({"corners": {"tt": sta, "ss": sta}}))
    return folder / "report.json", benches


def test_report_sets_the_kit_cell_beside_each_driver(tmp_path):
    report, benches = inputs(tmp_path)
    text = document(Figures(report, benches, ROOT))
    assert text.startswith(drive_report.FIRST_LINE)
    # cell_rise of sg13g2_IOPadOut16mA at 0.02 ns and 15 pF in the kit's typ and slow files
    section = text[text.index("## 4 OUTDRV_S_16MA"):text.index("## 5 ")]
    line = next(line for line in section.splitlines() if line.startswith("| A to PAD rise, 50 %"))
    assert line.rstrip(" |").split(" | ")[2:6] == ["2.50", "3.12", "2.50", "5.08"]
    assert text.count("| sink, Vds = Vgs = VDD | mA |") == 6
    # the 4 mA class beside its own kit cell at 10 pF
    assert "OUTDRV_S_4MA beside sg13g2_IOPadOut4mA" in text
    assert "| A to PAD rise, 50 %, 10 pF" in text


@pytest.mark.parametrize("drop", [("kit_16ma_sink_vol", "ss"), ("predrv_t15_fall_slew", "tt"),
                                  ("kit_30ma_pad_cap", "tt"), ("predrv_x2_t15_rise_delay_ss", "ss")])
def test_missing_row_fails(tmp_path, drop):
    report, benches = inputs(tmp_path, drop)
    with pytest.raises(ReportError, match=drop[0]):
        document(Figures(report, benches, ROOT))


def test_missing_bench_output_fails(tmp_path):
    report, benches = inputs(tmp_path)
    (benches / "sta/sta.json").unlink()
    with pytest.raises(ReportError, match="sta.json not found"):
        Figures(report, benches, ROOT)


def test_garbled_values_fail(tmp_path):
    report, benches = inputs(tmp_path)
    path = tmp_path / "spec/values.csv"
    path.write_text(path.read_text().replace("19.2", "1.9.2", 1))
    with pytest.raises(ReportError, match="not a number"):
        Figures(report, benches, ROOT)
