"""Running ngspice on the IHP SG13G2 models outside signoff."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", temp=27, vdd=2.5),
    "slow_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", temp=125, vdd=2.25),
    "slow_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", temp=-40, vdd=2.25),
    "fast_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", temp=-40, vdd=2.75),
}


class SimulationError(RuntimeError):
    pass


def header(corner="tt"):
    c = CORNERS[corner]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".lib {MODELS}/cornerHBT.lib {c['hbt']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{OSDI / name}'" for name in names]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=600):
    """Run one batch deck in its own folder and return its log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    proc = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, env=env,
        capture_output=True, text=True, timeout=timeout,
    )
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    # Match error lines only, because the log echoes the deck's title
    signs = ("simulation interrupted", "simulation(s) aborted", "timestep too small")
    errors = [line for line in log.lower().splitlines()
              if line.strip().startswith("error") or any(sign in line for sign in signs)]
    if proc.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log
