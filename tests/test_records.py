"""Missing and empty files, for every module's command line: non-zero exit, a message
naming the file, no figure."""

import pytest

from conftest import ROOT, assert_refused, figures_of, run_cli

MODULES = ["meas.sparams", "meas.compression", "meas.pulse"]


@pytest.mark.parametrize("module", MODULES)
def test_missing_file(tmp_path, module):
    path = tmp_path / "absent.s2p"
    proc = run_cli(module, path)
    assert_refused(proc, path)
    assert "no such file" in proc.stderr


@pytest.mark.parametrize("module", MODULES)
@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_file(tmp_path, module, content):
    path = tmp_path / "empty.s2p"
    path.write_text(content)
    proc = run_cli(module, path)
    assert_refused(proc, path)
    assert "empty" in proc.stderr


@pytest.mark.parametrize("module", ["meas.compression", "meas.pulse"])
def test_header_only(tmp_path, module):
    path = tmp_path / "header.txt"
    path.write_text(" time emf rfout isup vsup\n")
    assert_refused(run_cli(module, path), path)


def test_relative_name_is_read_in_signoff_dir(tmp_path):
    """As the sign-off tool runs `post` from the project root with $SIGNOFF_DIR set."""
    (tmp_path / "g.s2p").write_text((ROOT / "tests" / "cases" / "garbled.s2p").read_text())
    proc = run_cli("meas.sparams", "g.s2p", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert_refused(proc, str(tmp_path / "g.s2p"))
    assert "line 62" in proc.stderr
