"""Model testbench tests."""

from fenmix import blocks, modelbench


def test_lo_drive_of_sign_off_follows_each_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_A_LO", "0.3177")
    assert modelbench.stimulus() == [".param a_lo=0.3177"]
    lines = modelbench.compare_deck(tmp_path, "header.spice", "cells.spice").read_text().splitlines()
    print("\n".join(lines[:12]))
    assert lines.index(".param a_lo=0.3177") > lines.index(".param a_rf1=12.75m a_rf2=0 a_lo=0.4")
    assert lines.index(".param a_lo=0.3177") < lines.index(".control")

    core = blocks.core_deck(tmp_path, "h", "n", "w", [("c.xcm.cw51", 2e-15)], modelbench.stimulus())
    lines = core.read_text().splitlines()
    model_deck = next(index for index, line in enumerate(lines) if line.endswith("core.sp"))
    assert model_deck < lines.index(".param a_lo=0.3177") < lines.index(".control")


def test_nominal_lo_drive_adds_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_A_LO", raising=False)
    assert modelbench.stimulus() == []
    text = modelbench.compare_deck(tmp_path, "header.spice", "cells.spice").read_text()
    assert text.count("a_lo=") == 1
