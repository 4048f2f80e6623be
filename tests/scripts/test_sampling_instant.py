import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from power import resolve  # noqa: E402

DECK = os.path.join(ROOT, "benches", "model", "sampling_instant.sp")

# An ideal sampler in place of the CDAC side: the input through 1 kOhm onto c_track, held when smp_top
# falls and read at the top plate with a gain of -0.5, so the sample lags the source by 1 kOhm * c_track.
STAND_IN = """.subckt volcas_sampling_side vin_src smp_top smp_in pd_a vtcm vref vdda vss zero top
rin vin_src vin 1k
ctrack vin 0 {c_track}
swhold vin held smp_top 0 hold_switch
chold held 0 1f
etop top 0 held 0 -0.5
.model hold_switch sw vt=0.9 vh=0 ron=1 roff=1e15
.ends volcas_sampling_side"""


def offset(tmp_path, c_track):
    deck = resolve(DECK, ROOT)
    start = deck.index(".subckt volcas_sampling_side")
    end = deck.index(".ends volcas_sampling_side") + len(".ends volcas_sampling_side")
    title, body = (deck[:start] + STAND_IN.replace("{c_track}", c_track) + deck[end:]).split("\n", 1)
    folder = tmp_path / c_track
    folder.mkdir()
    (folder / "instant.sp").write_text(f"{title}\n.param vdd=1.8 vddd=1.8\n{body}\n")
    done = subprocess.run(["ngspice", "-b", "instant.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "Error" not in log, log
    found = dict(re.findall(r"^(k|sample_offset_ns|offset_up_ns|offset_down_ns) = (\S+)$", log, re.MULTILINE))
    assert set(found) == {"k", "sample_offset_ns", "offset_up_ns", "offset_down_ns"}, log
    assert float(found["k"]) == pytest.approx(-0.5, abs=1e-3)
    return float(found["sample_offset_ns"]), float(found["offset_up_ns"]), float(found["offset_down_ns"])


@pytest.mark.parametrize("c_track, lag_ns", [("4p", 4.0), ("2p", 2.0)])
def test_known_tracking_lag(tmp_path, c_track, lag_ns):
    sample, up, down = offset(tmp_path, c_track)
    # an earlier input reads negative, from either ramp
    assert sample == pytest.approx(-lag_ns, abs=0.05)
    assert up == pytest.approx(-lag_ns, abs=0.1) and down == pytest.approx(-lag_ns, abs=0.1)
