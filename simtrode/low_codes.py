import sys
import numpy as np

from simtrode import model, montecarlo

LOW_CODES = (10, 5, 2, 1)
LIMIT_PCT = 0.6


def worst_after(params, search_code):
    """Worst balance at the low codes, with one search at search_code, or at each code when None."""
    found = []
    for code in LOW_CODES:
        trim = model.search(params, code if search_code is None else search_code)
        found.append(model.balance_pct(params, code, trim))
    return found[int(np.argmax(np.abs(found)))]


def study(params, scale=1.0, search_code=model.UNITS, draws=montecarlo.DRAWS, seed=montecarlo.SEED):
    """Worst low-code balance over mismatch draws, with the feed and source pairs scaled in area."""
    saved = montecarlo.N1, montecarlo.N2, montecarlo.SOURCE_UNIT_W
    kind, width, length = montecarlo.N2
    montecarlo.N1 = montecarlo.N2 = (kind, width * scale, length)
    montecarlo.SOURCE_UNIT_W = saved[2] * scale
    try:
        rng = np.random.default_rng(seed)
        worst = np.array([worst_after(montecarlo.sample(params, rng), search_code) for _ in range(draws)])
    finally:
        montecarlo.N1, montecarlo.N2, montecarlo.SOURCE_UNIT_W = saved
    return worst


def main(argv):
    if len(argv) != 2:
        print("usage: python -m simtrode.low_codes MODEL_JSON", file=sys.stderr)
        return 2
    params = model.Parameters.load(argv[1])
    cases = (("search at code 31, as built", 1.0, model.UNITS),
             ("search at code 10", 1.0, 10),
             ("search at code 31, feed and source pairs 4 times the area", 4.0, model.UNITS),
             ("search at code 31, feed and source pairs 16 times the area", 16.0, model.UNITS),
             ("search at each working code", 1.0, None))
    print("| Case | No mismatch | Sigma | Draws within 0.6% |")
    print("|---|---|---|---|")
    for name, scale, code in cases:
        worst = study(params, scale, code)
        inside = np.mean(np.abs(worst) <= LIMIT_PCT) * 100
        print(f"| {name} | {worst_after(params, code):+.3f}% | {np.std(worst):.3f}% | {inside:.1f}% |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
