import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def write_header(tmp_path, monkeypatch, text=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))


def test_header_without_seed_is_unchanged(tmp_path, monkeypatch):
    write_header(tmp_path, monkeypatch)
    assert ngspice.header() == HEADER.rstrip("\n")


def test_mismatch_header_keeps_the_solver_options(tmp_path, monkeypatch):
    write_header(tmp_path, monkeypatch)
    lines = ngspice.header(seed=17).splitlines()
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".lib /kit/cornerHBT.lib hbt_typ" in lines
    seeds = [line for line in lines if line.lower().startswith(".option")]
    assert len(seeds) == 1
    assert "seed=17" in seeds[0] and "method=gear" in seeds[0] and "reltol=1e-4" in seeds[0]


def test_a_seed_is_added_where_the_header_has_none(tmp_path, monkeypatch):
    write_header(tmp_path, monkeypatch, HEADER.replace(".option seed=1 method=gear reltol=1e-4\n", ""))
    assert ".option seed=3" in ngspice.header(seed=3).splitlines()


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.header()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.header(seed=1)
