import pytest

from dartherm import agreement, blocks


def test_channel_deck_ramps_the_supply_and_inlines_the_logic():
    deck = agreement.channel_deck("/models/header.spice", "/cells/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /models/header.spice", ".include /cells/cells.spice"]
    assert [line for line in lines if line.startswith("VDD ")] == [agreement.RAMP]
    assert "$ROOT" not in deck
    assert not any(line.split()[:1] == [".include"] and line.endswith(".inc") for line in lines)
    assert any(" d_cosim " in line for line in lines)


def test_channel_deck_without_its_supply_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "channel.sp"
    deck.write_text("* channel\nVDD vdd_source 0 1.2\n.end\n")
    monkeypatch.setattr(agreement, "CHANNEL", deck)
    with pytest.raises(blocks.SimulationError):
        agreement.channel_deck("/h", "/n")
