import math

import make_cases
from conftest import COMMITTED


def tokens(line):
    return line.split("\t") if "\t" in line else line.split()


def same(token, other):
    if token == other:
        return True
    try:
        return math.isclose(float(token), float(other), rel_tol=1e-9, abs_tol=1e-300)
    except ValueError:
        return False


def test_cases_match_their_generator(tmp_path):
    make_cases.main(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    kept = [name for name in written if (COMMITTED / name).exists()]
    assert len(kept) > 20
    assert all(name.suffix == ".raw" for name in written if name not in kept)
    for name in kept:
        committed = (COMMITTED / name).read_text().split("\n")
        fresh = (tmp_path / name).read_text().split("\n")
        assert len(committed) == len(fresh), name
        for line, other in zip(committed, fresh):
            assert len(tokens(line)) == len(tokens(other)), name
            assert all(same(a, b) for a, b in zip(tokens(line), tokens(other))), (name, line)
