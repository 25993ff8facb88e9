"""The accuracy check of design review R12 (benches/accuracy.py): its deck edit and its reading."""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).parent
spec = importlib.util.spec_from_file_location("accuracy", HERE.parent / "benches" / "accuracy.py")
accuracy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(accuracy)


def test_halved_deck_halves_reltol_and_both_steps_only():
    deck = (HERE / "cases" / "accuracy_deck.sp").read_text()
    fine = accuracy.halved(deck)
    assert "reltol=5e-05 " in fine and "reltol=1e-4" not in fine
    assert "\ntran 5e-09 75.2u 0 5e-09 uic\n" in fine
    assert "abstol=1e-13" in fine and ".temp 27" in fine


def test_deck_without_a_maximum_step_fails():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.halved(".option reltol=1e-4\n.control\ntran 10n 75u\n.endc\n")


@pytest.mark.parametrize("text, value", [("10n", 10e-9), ("75.2u", 75.2e-6), ("1meg", 1e6), ("2", 2.0)])
def test_spice_numbers(text, value):
    assert accuracy.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.spice_number("10x")


def test_figure_reads_the_one_line():
    assert accuracy.figure("a = 1\nt_settle_us = 1.9746\n") == pytest.approx(1.9746)


@pytest.mark.parametrize("log", ["", "t_settle_us = \n", "t_settle_us = 1.2.3\n", "t_settle_us = 1\nt_settle_us = 2\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.figure(log)


def test_difference_is_relative_to_the_base_run_in_both_orders():
    assert accuracy.difference_pct(2.0, 2.04) == pytest.approx(2.0)
    assert accuracy.difference_pct(2.04, 2.0) == pytest.approx(100 * 0.04 / 2.04)
    with pytest.raises(accuracy.AccuracyError):
        accuracy.difference_pct(0.0, 1.0)
