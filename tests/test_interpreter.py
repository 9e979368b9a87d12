# ----------------------------------------------------------------------------
# test_interpreter.py: venvs made by another Python are refused
# ----------------------------------------------------------------------------

import platform

import pytest

from folio.interpreter import InterpreterError, check, main, venv_version


def venv(path, text):
    path.mkdir()
    (path / "pyvenv.cfg").write_text(text)
    return path


def config(version):
    return f"home = /usr/bin\ninclude-system-site-packages = false\nversion = {version}\n"


def test_venvs_of_the_build_interpreter_pass(tmp_path):
    first = venv(tmp_path / "first", config("3.13.5"))
    second = venv(tmp_path / "second", config("3.13.5"))
    check([first, second], "3.13.5")


@pytest.mark.parametrize("order", [1, -1])
def test_one_venv_of_another_python_fails(tmp_path, order):
    venvs = [venv(tmp_path / "good", config("3.13.5")), venv(tmp_path / "old", config("3.11.7"))]
    with pytest.raises(InterpreterError, match="old was made by Python 3.11.7.*is 3.13.5"):
        check(venvs[::order], "3.13.5")


def test_patch_release_counts(tmp_path):
    with pytest.raises(InterpreterError, match="3.13.4"):
        check([venv(tmp_path / "v", config("3.13.4"))], "3.13.5")


def test_missing_venv_fails(tmp_path):
    with pytest.raises(InterpreterError, match="not found"):
        venv_version(tmp_path / "none")


def test_config_without_a_version_fails(tmp_path):
    with pytest.raises(InterpreterError, match="gives no version"):
        venv_version(venv(tmp_path / "v", "home = /usr/bin\nversion_info 3.13\n"))


def test_command_exit_codes(tmp_path, capsys):
    good = venv(tmp_path / "good", config(platform.python_version()))
    bad = venv(tmp_path / "bad", config("2.7.18"))
    assert main([str(good)]) == 0
    assert main([str(good), str(bad)]) == 1
    assert "bad was made by Python 2.7.18" in capsys.readouterr().err
