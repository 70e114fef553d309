import pathlib
import shutil

import numpy as np
import pytest

from kusxo import loopgain, plots, rawfile
from kusxo.plots import PlotError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = ["port_resistance.png", "startup.png", "outputs.png", "envelope_loop.png"]


def write_raw(path, plotname, columns):
    """An ascii raw file of one plot; complex columns make it an AC plot."""
    names = list(columns)
    values = [np.asarray(columns[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in values)
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(values[0])}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(values[0])):
        for k, column in enumerate(values):
            item = column[point]
            text = f"{item.real:.12e},{item.imag:.12e}" if is_complex else f"{item:.12e}"
            lines.append(f"{point if k == 0 else ''}\t{text}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def synthetic_run(folder):
    """A run folder with every input the plots read, in place of a sign-off run."""
    spec = folder / "spec"
    rows = ["row,where,value,unit,netlist"]
    frequency = np.logspace(np.log10(20e6), np.log10(500e6), 60)
    for name in "ab":
        for corner in plots.CORNERS:
            # Re Z dips to -60 ohm near 100 MHz
            z = -60 / (1 + np.log(frequency / 100e6) ** 2) + 5j
            write_raw(spec / f"margin_{name}" / corner / "run.raw", "AC Analysis",
                      {"frequency": frequency.astype(complex), "v(xi)": z / 2, "v(xo)": -z / 2})
            rows.append(f"margin_{name},{corner},3.1,,schematic")
            model = spec / f"model_{name}" / corner
            model.mkdir(parents=True)
            shutil.copy(CASES / "envelope_loop.csv", model / "loop.csv")

        time = np.linspace(0, 4e-6, 400)
        current = 2e-3 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6))
        write_raw(spec / f"startup_{name}" / "tt" / "run.raw", "Transient Analysis",
                  {"time": time, plots.CORE_CURRENT: current, "v(xo)": 0.7 + 0 * time})
        (spec / f"startup_{name}" / "tt" / "run.sp").write_text("startup\n.param ten=1u\n.end\n")

        time = np.linspace(0, 200e-9, 4000)
        wave = 0.35 * np.sin(2 * np.pi * 100e6 * time)
        write_raw(spec / f"steady_{name}" / "tt" / "run.raw", "Transient Analysis",
                  {"time": time, "v(outp)": 1.3 + wave, "v(outn)": 1.3 - wave})
        (spec / f"steady_{name}" / "tt" / "run.sp").write_text("steady\n.param toff=150n\n.end\n")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


@pytest.fixture(scope="module")
def original(tmp_path_factory):
    return synthetic_run(tmp_path_factory.mktemp("plots") / "kusxo")


@pytest.fixture
def run(original, tmp_path):
    return pathlib.Path(shutil.copytree(original, tmp_path / "kusxo"))


def fails(run, out, match):
    with pytest.raises(SystemExit) as caught:
        plots.main([str(run), "--out", str(out)])
    assert match in str(caught.value)
    assert not out.exists()


# Drawing

def test_synthetic_run_draws_every_plot(run, tmp_path, capsys):
    out = tmp_path / "out"
    plots.main([str(run), "--out", str(out)])
    for name in FIGURES:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 80_000
    assert not (out / "envelope_step.png").exists()
    assert "no step.csv" in capsys.readouterr().out


def test_step_response_is_drawn_when_present(run, tmp_path):
    time = np.linspace(0, 10e-6, 50)
    lines = ["time_s,amplitude"] + [f"{t:g},{1 - np.exp(-t / 2e-6):g}" for t in time]
    (run / "spec" / "model_b" / "tt" / "step.csv").write_text("\n".join(lines) + "\n")
    plots.main([str(run), "--out", str(tmp_path / "out")])
    assert (tmp_path / "out" / "envelope_step.png").stat().st_size > 1000


def test_label_outside_a_checkout(run):
    assert plots.source_label(run) == f"run folder {run.resolve()}"


# Missing or garbled input

def test_missing_run_folder_fails(tmp_path):
    fails(tmp_path / "nowhere", tmp_path / "out", "no such folder")


@pytest.mark.parametrize("bench", ["margin_b/fast_cold", "startup_a/tt", "steady_b/tt"])
def test_missing_raw_file_fails(run, tmp_path, bench):
    (run / "spec" / bench / "run.raw").unlink()
    fails(run, tmp_path / "out", f"{bench}/run.raw: cannot read")


def test_missing_vector_fails(run, tmp_path):
    write_raw(run / "spec" / "startup_b" / "tt" / "run.raw", "Transient Analysis",
              {"time": np.linspace(0, 1e-6, 10), "v(xo)": np.zeros(10)})
    fails(run, tmp_path / "out", "no vector")


def test_missing_enable_parameter_fails(run, tmp_path):
    (run / "spec" / "startup_a" / "tt" / "run.sp").write_text("startup\n.param ten={later}\n.end\n")
    fails(run, tmp_path / "out", "not a plain number")


def test_missing_margin_row_fails(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("margin_b,slow_hot")))
    fails(run, tmp_path / "out", "no margin_b at slow_hot")


@pytest.mark.parametrize("text, match", [
    (None, "cannot read"),
    ("", "header is not"),
    ("frequency,gain_db,phase_deg\n1,40,0\n10,20,-45\n", "header is not"),
    ("frequency_hz,gain_db,phase_deg\n1,40,0\n10,twenty,-45\n", "garbled value"),
    ("frequency_hz,gain_db,phase_deg\n1,40,0\n10,20\n", "garbled value"),
    ("frequency_hz,gain_db,phase_deg\n10,40,0\n1,20,-45\n", "does not rise"),
    ("frequency_hz,gain_db,phase_deg\n1,40,0\n10,nan,-45\n", "not finite"),
    ("frequency_hz,gain_db,phase_deg\n1,40,0\n", "fewer than two rows"),
])
def test_garbled_loop_fails(run, tmp_path, text, match):
    loop = run / "spec" / "model_a" / "slow_cold" / "loop.csv"
    if text is None:
        loop.unlink()
    else:
        loop.write_text(text)
    fails(run, tmp_path / "out", match)


def test_loop_below_unity_is_drawn_without_a_crossover(run, tmp_path):
    loop = run / "spec" / "model_b" / "tt" / "loop.csv"
    loop.write_text("frequency_hz,gain_db,phase_deg\n1,-10,0\n10,-20,-45\n100,-30,-80\n")
    frequency, gain = plots.read_loop(loop)
    assert plots.loop_margin(frequency, gain, loop) == (180.0, None)
    plots.main([str(run), "--out", str(tmp_path / "out")])
    assert (tmp_path / "out" / "envelope_loop.png").stat().st_size > 1000


def test_loop_that_crosses_unity_takes_its_margin(run, tmp_path):
    loop = run / "spec" / "model_b" / "tt" / "loop.csv"
    loop.write_text("frequency_hz,gain_db,phase_deg\n1,20,0\n10,10,-90\n100,-10,-150\n")
    frequency, gain = plots.read_loop(loop)
    margin, unity = plots.loop_margin(frequency, gain, loop)
    assert margin == pytest.approx(60, abs=1) and unity == pytest.approx(10 ** 1.5, rel=0.02)


def test_garbled_step_fails(run, tmp_path):
    (run / "spec" / "model_a" / "tt" / "step.csv").write_text("time_s,amplitude\n0,0\n1e-6\n")
    fails(run, tmp_path / "out", "garbled value")


# Figures drawn from the inputs

def test_phase_margin_of_two_pole_case():
    # 40 dB with poles at 1 kHz and 300 kHz: unity at 95.30 kHz, margin 72.98 deg
    frequency, gain = plots.read_loop(CASES / "envelope_loop.csv")
    margin, unity, start = loopgain.margins(frequency, gain)
    assert margin == pytest.approx(72.98, abs=0.5)
    assert unity == pytest.approx(95.30e3, rel=0.01)
    assert start == pytest.approx(40, abs=0.01)


def test_port_resistance_is_xi_minus_xo(tmp_path):
    path = tmp_path / "port.raw"
    frequency = np.array([50e6, 100e6, 200e6])
    write_raw(path, "AC Analysis", {"frequency": frequency.astype(complex),
                                    "v(xi)": np.full(3, -20 + 3j), "v(xo)": np.full(3, 30 + 1j)})
    scale, resistance = plots.port_resistance(rawfile.read(path))
    np.testing.assert_allclose(scale, frequency)
    np.testing.assert_allclose(resistance, -50)


def test_steady_window_takes_the_last_cycles():
    time = np.linspace(0, 200e-9, 4001)
    wave = np.sin(2 * np.pi * 100e6 * time)
    start, stop = plots.steady_window(time, 1 + wave, 1 - wave, 155e-9)
    assert stop == pytest.approx(150e-9, abs=1e-12)
    assert stop - start == pytest.approx(4 * 10e-9, abs=1e-12)
    with pytest.raises(PlotError, match="rising output crossings"):
        plots.steady_window(time, 1 + wave, 1 - wave, 25e-9)


@pytest.mark.parametrize("text, value", [
    ("12u", 12e-6), ("2.15U", 2.15e-6), ("1meg", 1e6), ("3m", 3e-3), ("50p", 50e-12),
    ("1e-9", 1e-9), ("2.5", 2.5), ("-4k", -4e3), ("10nF", 10e-9),
])
def test_spice_number(text, value):
    assert plots.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{vdd}", "u", "1..2", ""])
def test_spice_number_rejects(text):
    with pytest.raises(PlotError):
        plots.spice_number(text)


def test_deck_parameter_takes_the_last_top_level_value(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param toff=1 ten=3u\n.subckt cell a b\n.param toff=9u\n.ends\n"
                    ".param vdd=2.5\n+ toff=2u\n.end\n")
    assert plots.deck_parameter(deck, "toff") == pytest.approx(2e-6)
    assert plots.deck_parameter(deck, "ten") == pytest.approx(3e-6)
    with pytest.raises(PlotError, match="no .param en"):
        plots.deck_parameter(deck, "en")
