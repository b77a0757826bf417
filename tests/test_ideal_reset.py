"""The ideal-reset study's netlist rewrite and its refusals."""
import os
from pathlib import Path

import pytest

from taucap.analysis import ideal_reset

CASES = Path(__file__).resolve().parent / "cases"


def test_both_reset_nmos_become_switches():
    text, count = ideal_reset.replace_reset((CASES / "reset_pair.spice").read_text())
    assert count == 2
    assert "sg13_hv_nmos" not in text
    # drain and source carry the switch, the gate and the bulk control it
    assert "SX2 net_1 VRST__label11xt580 RESET__label12xt335 VSS__label0xt16 reset_ideal" in text
    assert "SX5 net_2 VRST RESET VSS reset_ideal" in text
    assert "X1 B0__label9xt66 net_1 cap_cmim l=2.4u w=2.4u" in text


def test_nmos_with_its_gate_elsewhere_fails():
    text = (CASES / "reset_pair.spice").read_text().replace("X5 net_2 RESET VRST", "X5 net_2 B1 VRST")
    with pytest.raises(ideal_reset.StudyError, match="X5 has its gate on B1"):
        ideal_reset.replace_reset(text)


@pytest.mark.parametrize("text", ["", ".subckt tc_dac TOP B0\nX0 TOP n cap_cmim l=2.4u w=2.4u\n.ends\n",
                                  "X2 net_1 RESET VRST sg13_hv_nmos w=0.3u\n"])
def test_netlist_without_readable_reset_devices_fails(text):
    with pytest.raises(ideal_reset.StudyError):
        ideal_reset.replace_reset(text)


def test_run_without_its_figures_fails(tmp_path, monkeypatch, capsys):
    # ngspice stands in as a script that prints the figures, less one, with one garbled, or then fails
    good = "level512_v = 1.5\nlevel768_v = 2.25\nresidual512_lsb = 0\nresidual768_lsb = 1e-5\n"
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text((CASES / "reset_pair.spice").read_text())
    for name, file in (("NETLIST", "cells.spice"), ("HEADER", "header.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / file))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for printed, status, missing in ((good, 0, None), (good.replace("level768_v = 2.25\n", ""), 0, "level768_v"),
                                     (good.replace("= 2.25", "= nan2"), 0, "level768_v"),
                                     (good, 3, "ngspice ended with 3")):
        (tools / "ngspice").write_text("#!/bin/sh\ncat <<'END'\n" + printed + f"END\nexit {status}\n")
        (tools / "ngspice").chmod(0o755)
        code = ideal_reset.main([str(deck)])
        out, err = capsys.readouterr()
        if missing is None:
            assert code == 0 and "residual768_lsb = 1e-05" in out, (out, err)
        else:
            assert code == 1 and missing in err, (out, err)


def test_main_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("NETLIST", "HEADER", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert ideal_reset.main([str(tmp_path / "deck.sp")]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ideal_reset.main([str(deck)]) == 1
    assert "cells.spice: no such file" in capsys.readouterr().err
