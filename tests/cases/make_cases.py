"""Writes the staircase logs in this folder; run from the project root."""
from pathlib import Path

HERE = Path(__file__).parent


def staircase(step_code, step_ua):
    lines = ["linearity known-answer case, written by tests/cases/make_cases.py"]
    for side in ("isnk", "isrc"):
        for code in range(32):
            current = 1.0 + 10.0 * code + (step_ua if code >= step_code else 0.0)
            lines.append(f"{side}{code} = {current * 1e-6:.9e}")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "linearity_step_up.log").write_text(staircase(16, 3.0))
    (HERE / "linearity_step_down.log").write_text(staircase(16, -3.0))
    garbled = staircase(16, 3.0).replace("isrc7 = ", "isrc7 = x")
    (HERE / "linearity_garbled.log").write_text(garbled)
    (HERE / "linearity_empty.log").write_text("")
    (HERE / "settling_short.txt").write_text("0 1 0 0 0 0\n")


if __name__ == "__main__":
    main()
