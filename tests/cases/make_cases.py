"""Writes the staircase logs in this folder; run from the project root."""
import json
from pathlib import Path

HERE = Path(__file__).parent


def staircase(step_code, step_ua):
    lines = ["linearity known-answer case, written by tests/cases/make_cases.py"]
    for side in ("isnk", "isrc"):
        for code in range(32):
            current = 1.0 + 10.0 * code + (step_ua if code >= step_code else 0.0)
            lines.append(f"{side}{code} = {current * 1e-6:.9e}")
    return "\n".join(lines) + "\n"


def ideal_model():
    """Block figures of a channel without mismatch: 1 uA units, 10:1 and 1:1 mirrors, every trim step two of 250 units."""
    grid = [0.1 + code for code in range(33)]
    return {
        "vmid_v": 1.65,
        "unit_ua": [1.0] * 31,
        "keepalive_ua": 0.1,
        "sink_input_ua": grid, "sink_ratio": [10.0] * 33, "sink_rout_mohm": 5.0,
        "feed_input_ua": grid, "feed_ratio": [1.0] * 33,
        "source_input_ua": grid, "source_ratio": [10.0] * 33,
        "trim_input_ua": [1.1, 2.1, 5.1, 10.1, 31.1],
        "trim_ratio": [[(218 + 2 * trim + 1) / 25 for trim in range(32)]] * 5,
        "trim_ratio_half_off": [[(218 + 2 * trim) / 25 for trim in range(32)]] * 5,
        "source_rout_mohm": 20.0,
        "unit_gm_id": 6.0, "keepalive_gm_id": 6.0,
        "sink_gm_id": [10.0] * 33, "source_gm_id": [8.0] * 33,
    }


def main():
    (HERE / "linearity_step_up.log").write_text(staircase(16, 3.0))
    (HERE / "linearity_step_down.log").write_text(staircase(16, -3.0))
    garbled = staircase(16, 3.0).replace("isrc7 = ", "isrc7 = x")
    (HERE / "linearity_garbled.log").write_text(garbled)
    (HERE / "linearity_empty.log").write_text("")
    (HERE / "settling_short.txt").write_text("0 1 0 0 0 0\n")
    ideal = ideal_model()
    (HERE / "model_ideal.json").write_text(json.dumps(ideal, indent=1) + "\n")
    missing = {name: value for name, value in ideal.items() if name != "keepalive_ua"}
    (HERE / "model_missing.json").write_text(json.dumps(missing, indent=1) + "\n")
    garbled = dict(ideal, unit_ua=ideal["unit_ua"][:12] + ["1.0x"] + ideal["unit_ua"][13:])
    (HERE / "model_garbled.json").write_text(json.dumps(garbled, indent=1) + "\n")
    (HERE / "model_truncated.json").write_text(json.dumps(ideal, indent=1)[:200])


if __name__ == "__main__":
    main()
