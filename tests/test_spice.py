# ngspice run checks and output reading

from pathlib import Path

import pytest

from measure import signals, spice

CASES = Path(__file__).parent / "cases"


def test_abort_log_is_refused():
    bad = spice.fatal_lines((CASES / "ngspice_abort.log").read_text())
    print("abort log:", bad)
    assert any("Timestep too small" in line for line in bad)
    assert any("aborted" in line for line in bad)


def test_clean_log_passes():
    assert spice.fatal_lines((CASES / "ngspice_clean.log").read_text()) == []


def test_wrdata_columns_are_read_by_name():
    columns = spice.read_wrdata(CASES / "wrdata_good.dat", ["v(outp)", "v(outn)"])
    assert list(columns["time"]) == [0.0, 1e-10, 2e-10]
    assert list(columns["v(outp)"]) == [0.0, 0.7, 0.0]
    assert list(columns["v(outn)"]) == [0.7, 0.0, 0.7]


def test_wrdata_faults_fail():
    with pytest.raises(spice.SimulationError, match="no vector"):
        spice.read_wrdata(CASES / "wrdata_good.dat", ["v(fdiv)"])
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_wrdata(CASES / "wrdata_garbled.dat", ["v(outp)"])
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_wrdata(CASES / "no_such_file.dat", ["v(outp)"])


def test_points_printed_at_one_time_keep_the_later():
    print("times 0, 1, 1, 1, 2 ns: the second and third points at 1 ns go")
    columns = {"time": [0.0, 1e-9, 1e-9, 1e-9, 2e-9], "v(a)": [0.0, 0.1, 0.2, 0.3, 0.4]}
    kept, dropped = spice.distinct_times(columns)
    assert dropped == 2
    assert list(kept["time"]) == [0.0, 1e-9, 2e-9]
    assert list(kept["v(a)"]) == [0.0, 0.3, 0.4]
    same, none = spice.distinct_times({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 0.5, 0.7]})
    assert none == 0 and list(same["v(a)"]) == [0.0, 0.5, 0.7]


def test_time_that_runs_backwards_is_left_to_fail():
    kept, dropped = spice.distinct_times({"time": [0.0, 2e-9, 1e-9], "v(a)": [0.0, 0.1, 0.2]})
    assert dropped == 0 and list(kept["time"]) == [0.0, 2e-9, 1e-9]
    with pytest.raises(signals.MeasureError, match="time must increase"):
        signals.edges(kept["time"], kept["v(a)"], 0.05)


def test_short_transient_is_refused():
    spice.check_end([0.0, 1e-9, 2e-9], 2e-9)
    with pytest.raises(spice.SimulationError, match="ended at"):
        spice.check_end([0.0, 1e-9, 1.5e-9], 2e-9)
    with pytest.raises(spice.SimulationError):
        spice.check_end([], 2e-9)


def test_event_listing_gives_rising_edges():
    times, high = spice.read_events(CASES / "events_clock.txt")
    assert list(spice.rising(times, high)) == [1e-10, 4e-10, 7e-10]


def test_event_listing_faults_fail():
    with pytest.raises(spice.SimulationError, match="unknown"):
        spice.read_events(CASES / "events_unknown.txt")
    with pytest.raises(spice.SimulationError, match="no events"):
        spice.read_events(CASES / "wrdata_good.dat")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_events(CASES / "no_such_events.txt")
