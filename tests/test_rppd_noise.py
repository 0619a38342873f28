import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LOAD_OHMS = 1000.0

RESISTANCE = """rppd resistance
.lib {models}/cornerRES.lib res_typ
.temp {celsius}
vbias top 0 dc 0.01
xr top 0 0 rppd w=2u l=20u b=0
.control
op
let ohms = -0.01 / vbias#branch
print ohms
.endc
.end
"""

NOISE = """rppd thermal noise
.lib {models}/cornerRES.lib res_typ
.temp {celsius}
vbias top 0 dc 0 ac 1
rload top out 1k noisy=0
xr out 0 0 rppd w=2u l=20u b=0
.control
noise v(out) vbias lin 1 1e9 1e9 1
setplot noise1
print onoise_spectrum
.endc
.end
"""


def run(folder, deck, name, celsius):
    init = [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck.format(models=KIT / "models", celsius=celsius))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    found = re.search(rf"(?m)^{name} = (\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return float(found[1])


@pytest.mark.parametrize("celsius", [27, 85])
def test_rppd_gives_four_k_t_r(tmp_path, celsius):
    """The kit's rppd, behind a noiseless 1 kohm, must show 4kTR in .noise at 1 GHz."""
    ohms = run(tmp_path, RESISTANCE, "ohms", celsius)
    density = run(tmp_path, NOISE, "onoise_spectrum", celsius)
    expected = measure.resistor_density(ohms, celsius + 273.15) * LOAD_OHMS / (LOAD_OHMS + ohms)
    assert ohms == pytest.approx(260 * 10 + 2 * 35 / 2, rel=0.1)
    assert density == pytest.approx(expected, rel=0.02)
