import math
from pathlib import Path

import pytest

from etalon.measure import coexist, rom, spectrum
from etalon.measure.spectrum import read_table
from readback import measure, printed

CASES = Path(__file__).resolve().parent / "cases"
WORDS = CASES / "coexist" / "rom.words"
ROM_TABLE = CASES / "rom" / "clean.dat"

CARRIER_V = 0.3
POUT_DBM = 10 * math.log10(CARRIER_V ** 2 / 200 / 1e-3)
START = 50e-9
WINDOW = 160e-9
SAMPLES = 16384
NAMES = ["read_errors", "spur_dbc", "spur_mhz", "other_tone_dbc", "other_tone_ghz", "pout_dbm", "vdd_bounce_mv",
         "rom_bounce_mv"]


# SYNTHETIC TABLES

def write_table(path, columns):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(window=WINDOW, step=WINDOW / SAMPLES):
    return [START + index * step for index in range(round(window / step) + 1)]


def below(dbc):
    return CARRIER_V * 10 ** (-dbc / 20)


def sines(time, tones):
    """The carrier and tones given as {frequency: dB under the carrier}."""
    levels = {spectrum.CARRIER: CARRIER_V, **{frequency: below(dbc) for frequency, dbc in tones.items()}}
    return [sum(level * math.sin(2 * math.pi * frequency * moment) for frequency, level in levels.items())
            for moment in time]


def window_table(path, tones=None, time=None, vd=None, vdd=None, vdd_rom=None):
    time = grid() if time is None else time
    vd = sines(time, tones or {}) if vd is None else vd
    vdd = [1.2] * len(time) if vdd is None else vdd
    vdd_rom = [1.2] * len(time) if vdd_rom is None else vdd_rom
    return write_table(path, {"time": time, "vd": vd, "vdd": vdd, "vdd_rom": vdd_rom})


def figures(path, **table):
    return coexist.window_figures(window_table(path, **table))


def rom_table(path, flipped=False):
    """clean.dat of the ROM measure with the columns of rom alone, as the coexist deck writes them."""
    columns = {name: values for name, values in read_table(ROM_TABLE).items() if "rom_checker" not in name}
    if flipped:
        # q_rom_1 low at word 0's read, 20.5 ns, where word 0 programs a 1
        for index, moment in enumerate(columns["time"]):
            if round(moment * 1e9) in (20, 21):
                columns["q_rom_1"][index] = 0
    return write_table(path, columns)


# SPECTRUM

def test_bins_match_tone():
    time = grid()
    vd = sines(time, {1.9e9: 30, 2.4125e9: 45})
    amplitudes = coexist.bins(time, vd, 1152)
    for frequency in (1.2e9, 1.9e9, 2.4e9, 2.4125e9):
        assert amplitudes[round(frequency * WINDOW)] == pytest.approx(spectrum.tone(time, vd, frequency), abs=1e-12)


def test_plain_dft_off_a_power_of_two(tmp_path):
    # 2560 samples, a step of 62.5 ps and Nyquist at 8 GHz
    time = grid(step=62.5e-12)
    found = figures(tmp_path / "window.dat", time=time, vd=sines(time, {2.4125e9: 45, 1.9e9: 50}))
    assert found["spur_dbc"] == pytest.approx(45, abs=1e-4)
    assert found["other_tone_dbc"] == pytest.approx(50, abs=1e-4)
    assert found["other_tone_ghz"] == pytest.approx(1.9)


# SPUR

@pytest.mark.parametrize("upper, lower", [(45, 50), (50, 45)])
def test_spur_takes_the_larger_of_two(tmp_path, upper, lower):
    found = figures(tmp_path / "window.dat", tones={2.4125e9: upper, 2.375e9: lower})
    assert found["spur_dbc"] == pytest.approx(45, abs=1e-4)
    assert found["spur_mhz"] == pytest.approx(12.5 if upper < lower else -25)


@pytest.mark.parametrize("dbc", [39.9, 40.1])
def test_spur_reads_on_its_side_of_40(tmp_path, dbc):
    found = figures(tmp_path / "window.dat", tones={2.4125e9: dbc})
    assert found["spur_dbc"] == pytest.approx(dbc, abs=1e-4)
    assert (found["spur_dbc"] > 40) == (dbc > 40)


def test_amplitude_modulation_hand_values(tmp_path):
    # A (1 + m cos(2 pi 6.25 MHz t)) sin(2 pi 2.4 GHz t) has sidebands of A m / 2
    index = 0.02
    time = grid()
    vd = [CARRIER_V * (1 + index * math.cos(2 * math.pi * 6.25e6 * moment)) * math.sin(2 * math.pi * 2.4e9 * moment)
          for moment in time]
    found = figures(tmp_path / "window.dat", vd=vd)
    assert found["spur_dbc"] == pytest.approx(-20 * math.log10(index / 2), abs=0.01)
    assert found["spur_dbc"] == pytest.approx(40.0, abs=0.01)
    assert abs(found["spur_mhz"]) == pytest.approx(6.25)
    assert found["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.001)


# CARRIER

@pytest.mark.parametrize("offset, named", [(3.125e6, "2.406250"), (4.6875e6, "2.406250"), (-4.6875e6, "2.393750")])
def test_carrier_off_its_bin_fails(tmp_path, offset, named):
    time = grid()
    vd = [CARRIER_V * math.sin(2 * math.pi * (2.4e9 + offset) * moment) for moment in time]
    with pytest.raises(ValueError, match=f"carrier off its bin: the largest bin .* is {named} GHz"):
        figures(tmp_path / "window.dat", vd=vd)


@pytest.mark.parametrize("offset", [3.125e6, -3.125e6])
@pytest.mark.parametrize("phase", [0, 0.7])
def test_carrier_half_a_bin_off_never_passes(tmp_path, offset, phase):
    # Half a bin off leaves two bins within a hundredth of a dB, and the carrier's phase decides
    # which is larger: the measure fails, or the spur reads next to 0 dBc.
    time = grid()
    vd = [CARRIER_V * math.sin(2 * math.pi * (2.4e9 + offset) * moment + phase) for moment in time]
    try:
        found = figures(tmp_path / "window.dat", vd=vd)
    except ValueError as error:
        assert "carrier off its bin" in str(error)
    else:
        assert found["spur_dbc"] < 0.1


def test_small_carrier_offset_reads_a_spur(tmp_path):
    time = grid()
    vd = [CARRIER_V * math.sin(2 * math.pi * (2.4e9 + 0.5e6) * moment) for moment in time]
    found = figures(tmp_path / "window.dat", vd=vd)
    assert found["spur_dbc"] < 30
    assert found["spur_mhz"] == pytest.approx(6.25)


# OTHER TONES

@pytest.mark.parametrize("dbc", [39.9, 40.1])
def test_other_tone_reads_on_its_side_of_40(tmp_path, dbc):
    found = figures(tmp_path / "window.dat", tones={1.9e9: dbc})
    assert found["other_tone_dbc"] == pytest.approx(dbc, abs=1e-4)
    assert (found["other_tone_dbc"] > 40) == (dbc > 40)
    assert found["other_tone_ghz"] == pytest.approx(1.9)


@pytest.mark.parametrize("frequency, dbc", [
    (1.3e9, 30),
    (1.25e9, 20),
    (3.55e9, 15),
    (4.75e9, 20),
    (56.25e6, 10),
    (50e6, 30),
    (3.65e9, 30),
    (4.7e9, 30),
    (6.25e6, 30),
    (7.19375e9, 30),
    (2.50625e9, 30),
    (2.29375e9, 30),
], ids=["1.3 GHz", "1.25 GHz", "3.55 GHz", "4.75 GHz", "56.25 MHz", "DC + 50 MHz", "3.6 GHz + 50 MHz",
        "4.8 GHz - 100 MHz", "first bin", "7.2 GHz - 6.25 MHz", "first bin past the spur band above",
        "first bin past the spur band below"])
def test_tone_beside_a_harmonic_reads_at_its_level(tmp_path, frequency, dbc):
    # the oscillations and sequencer tones of DR-33, each alone beside the carrier
    found = figures(tmp_path / "window.dat", tones={frequency: dbc})
    assert found["other_tone_dbc"] == pytest.approx(dbc, abs=1e-3)
    assert found["other_tone_ghz"] == pytest.approx(frequency / 1e9)
    assert (found["other_tone_dbc"] > 40) == (dbc > 40)


@pytest.mark.parametrize("frequency", [0.0, 1.2e9, 3.6e9, 4.8e9, 6.0e9, 7.2e9, 2.45e9, 2.5e9, 2.3e9],
                         ids=["DC", "1.2 GHz", "3.6 GHz", "4.8 GHz", "6.0 GHz", "7.2 GHz", "spur band",
                              "spur band's upper edge", "spur band's lower edge"])
def test_harmonics_and_the_spur_band_are_left_out(tmp_path, frequency):
    # a tone at 30 dBc against one at 70 dBc, which is the other tone whenever the first is left out
    time = grid()
    vd = sines(time, {1.9e9: 70} if frequency == 0 else {frequency: 30, 1.9e9: 70})
    if frequency == 0:
        vd = [value + below(30) for value in vd]
    found = figures(tmp_path / "window.dat", vd=vd)
    assert found["other_tone_ghz"] == pytest.approx(1.9)
    assert found["other_tone_dbc"] == pytest.approx(70, abs=1e-3)


@pytest.mark.parametrize("high, low", [(45, 50), (50, 45)])
def test_other_tone_takes_the_larger_of_two(tmp_path, high, low):
    found = figures(tmp_path / "window.dat", tones={1.9e9: high, 0.3e9: low})
    assert found["other_tone_dbc"] == pytest.approx(45, abs=1e-4)
    assert found["other_tone_ghz"] == pytest.approx(1.9 if high < low else 0.3)


# SUPPLY

def test_bounce_hand_value(tmp_path):
    # 3 mV peak to peak at 100 MHz, and a 2 mV step halfway: 5 mV from the trough before the
    # step to the crest after it, both on samples
    time = grid()
    vdd = [1.08 + 1.5e-3 * math.sin(2 * math.pi * 100e6 * (moment - START)) + (2e-3 if moment - START >= 80e-9 else 0)
           for moment in time]
    found = figures(tmp_path / "window.dat", vdd=vdd)
    assert found["vdd_bounce_mv"] == pytest.approx(5.0, abs=1e-4)
    assert found["rom_bounce_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("port, rom", [(3.0, 8.0), (8.0, 3.0)])
def test_port_and_rom_bounce_read_their_own_columns(tmp_path, port, rom):
    # a dip at one sample on each column, of unequal depth, in both orders
    time = grid()
    vdd = [1.08] * len(time)
    vdd_rom = [1.08] * len(time)
    vdd[5000] -= port * 1e-3
    vdd_rom[9000] -= rom * 1e-3
    found = figures(tmp_path / "window.dat", vdd=vdd, vdd_rom=vdd_rom)
    assert found["vdd_bounce_mv"] == pytest.approx(port, abs=1e-4)
    assert found["rom_bounce_mv"] == pytest.approx(rom, abs=1e-4)


def test_bounce_leaves_out_the_repeated_last_sample(tmp_path):
    # the window's last sample is the next period's first, so a step there is not in the window
    time = grid()
    vdd_rom = [1.08] * len(time)
    vdd_rom[-1] -= 20e-3
    assert figures(tmp_path / "window.dat", vdd_rom=vdd_rom)["rom_bounce_mv"] == pytest.approx(0.0, abs=1e-9)


# WINDOW FAILURES

def bad_windows():
    time = grid()
    jitter = list(time)
    jitter[400] += 1e-12
    return {
        "not uniform": (jitter, "not uniform at sample 400"),
        "not increasing": (time[:3] + [time[4], time[3]] + time[5:], "does not increase at sample 4"),
        "one sample short": (time[:-1], "periods of 1.2 GHz, not a whole number"),
        "150 ns": (grid(150e-9), "whole multiple of 160 ns"),
        "nyquist": (grid(step=WINDOW / 2048), "Nyquist at 6.4 GHz"),
    }


@pytest.mark.parametrize("case", list(bad_windows()))
def test_bad_window_fails(tmp_path, case):
    time, says = bad_windows()[case]
    with pytest.raises(ValueError, match=says):
        figures(tmp_path / "window.dat", time=time)


def test_zero_carrier_fails(tmp_path):
    with pytest.raises(ValueError, match="no 2.4 GHz tone"):
        figures(tmp_path / "window.dat", vd=[0.0] * len(grid()))


# ROM

def test_read_errors(tmp_path):
    assert coexist.read_errors(rom_table(tmp_path / "rom.dat"), WORDS) == 0
    assert coexist.read_errors(rom_table(tmp_path / "flipped.dat", flipped=True), WORDS) == 1


def test_read_run_holds_the_cells_named(tmp_path):
    table = rom_table(tmp_path / "rom.dat")
    with pytest.raises(ValueError, match="rom.dat: no columns of rom_zeros"):
        rom.read_run(table, WORDS)
    assert list(rom.read_run(table, WORDS, cells=["rom"])["cells"]) == ["rom"]
    assert list(rom.read_run(ROM_TABLE, WORDS, cells=["rom"])["cells"]) == ["rom"]


@pytest.mark.parametrize("cells, says", [
    (["rom", "rom_spare"], "rom.words: no words of rom_spare"),
    (["rom", "rom_checker"], "rom.dat: no columns of rom_checker"),
])
def test_read_run_fails_on_a_cell_named_and_absent(tmp_path, cells, says):
    with pytest.raises(ValueError, match=says):
        rom.read_run(rom_table(tmp_path / "rom.dat"), WORDS, cells=cells)


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    window = window_table(tmp_path / "coexist.dat", tones={2.4125e9: 45, 1.9e9: 50})
    found = printed(measure("coexist", window, rom_table(tmp_path / "coexist_rom.dat"), WORDS))
    assert list(found) == NAMES
    assert found["read_errors"] == 0
    assert found["spur_dbc"] == pytest.approx(45, abs=1e-5)
    assert found["pout_dbm"] == pytest.approx(POUT_DBM, abs=1e-5)


def garble(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", ["missing window", "missing rom table", "garbled line", "missing column",
                                  "no rom rail", "150 ns"])
def test_cli_fails(tmp_path, capsys, case):
    window = tmp_path / "coexist.dat"
    table = rom_table(tmp_path / "coexist_rom.dat")
    if case == "missing rom table":
        window_table(window)
        table = tmp_path / "none.dat"
    elif case == "garbled line":
        garble(window_table(window))
    elif case == "missing column":
        time = grid()
        write_table(window, {"time": time, "vd": sines(time, {})})
    elif case == "no rom rail":
        time = grid()
        write_table(window, {"time": time, "vd": sines(time, {}), "vdd": [1.2] * len(time)})
    elif case == "150 ns":
        window_table(window, time=grid(150e-9))
    assert coexist.main([str(window), str(table), str(WORDS)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("coexist: ") and len(err.splitlines()) == 1


# HELD SEQUENCER

def test_held_prints_the_window_figures_only(tmp_path):
    window = window_table(tmp_path / "coexist.dat", tones={2.3875e9: 55})
    found = printed(measure("coexist", "--held", window))
    assert list(found) == NAMES[1:]
    assert found["spur_dbc"] == pytest.approx(55, abs=1e-5)


@pytest.mark.parametrize("arguments", [["--held", "{window}", "{table}", "{words}"], ["{window}"]])
def test_held_and_read_tables_do_not_mix(tmp_path, arguments):
    names = {"window": window_table(tmp_path / "coexist.dat"), "table": rom_table(tmp_path / "coexist_rom.dat"),
             "words": WORDS}
    with pytest.raises(SystemExit) as stop:
        coexist.main([argument.format(**names) for argument in arguments])
    assert stop.value.code == 2
