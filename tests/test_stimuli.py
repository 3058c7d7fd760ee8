import pathlib

from enndz_meas import stimuli

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_stimuli_are_current(tmp_path):
    for name in stimuli.write_all(tmp_path):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "stimuli" / name).read_text(), name
