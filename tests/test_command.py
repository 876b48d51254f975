import pytest

from benches.command import Corner, SimulationError, run


def test_corner_reads_the_signoff_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    corner = Corner({"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_DIR": str(tmp_path / "run"),
                     "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                     "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"})
    assert (corner.name, corner.vdd, corner.temp) == ("ss_cold", 1.08, -40.0)
    assert corner.folder.is_dir()


def test_corner_fails_on_a_garbled_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    with pytest.raises(SimulationError):
        Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(header), "SIGNOFF_VDD": "1.2V", "SIGNOFF_TEMP": "27"})


def test_run_needs_the_models_of_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError):
        run("* deck\n.end\n", tmp_path, "deck")
