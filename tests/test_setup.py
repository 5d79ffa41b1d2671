# ----------------------------------------------------------------------------
# test_setup.py: system set-up installs what a fresh machine lacks
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys


from conftest import ROOT

SCRIPT = ROOT / "scripts" / "setup.sh"

FAKE_APT = """#!/bin/sh
echo "$@" >> "{log}"
case "$1" in update) exit 0 ;; esac
[ -n "{fail}" ] && exit 100
for tool in ngspice magic; do printf '#!/bin/sh\\n' > "{bin}/$tool"; chmod +x "{bin}/$tool"; done
"""


def fake_machine(tmp_path, have=(), fail=""):
    """A PATH holding only the basic commands, the fake apt-get and the tools in 'have'."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "python3").symlink_to(os.path.realpath(sys.executable))
    for name in ("bash", "sh", "id", "env", "cat", "dirname", "printf", "chmod"):
        found = shutil.which(name)
        assert found, f"{name} is not on this machine"
        (bin_folder / name).symlink_to(found)
    for name in ("apt-get", "sudo"):
        text = FAKE_APT.format(log=tmp_path / "apt.log", bin=bin_folder, fail=fail)
        if name == "sudo":
            text = '#!/bin/sh\nexec "$@"\n'
        (bin_folder / name).write_text(text)
        (bin_folder / name).chmod(0o755)
    for name in ("signoff",) + tuple(have):
        (bin_folder / name).write_text("#!/bin/sh\n")
        (bin_folder / name).chmod(0o755)
    environment = dict(os.environ, PATH=str(bin_folder))
    return environment, tmp_path / "apt.log"


def run_setup(environment):
    return subprocess.run(["bash", str(SCRIPT), "system"], env=environment, capture_output=True, text=True)


def test_missing_simulator_and_magic_are_installed_with_apt(tmp_path):
    environment, log = fake_machine(tmp_path)
    result = run_setup(environment)
    assert result.returncode == 0, result.stderr
    lines = log.read_text().splitlines()
    assert lines[0] == "update -qq"
    assert lines[1].split()[-2:] == ["ngspice", "magic"]


def test_present_tools_need_no_apt(tmp_path):
    environment, log = fake_machine(tmp_path, have=("ngspice", "magic"))
    result = run_setup(environment)
    assert result.returncode == 0, result.stderr
    assert not log.exists()


def test_failed_installation_stops_the_set_up(tmp_path):
    environment, _ = fake_machine(tmp_path, fail="yes")
    result = run_setup(environment)
    assert result.returncode != 0
    assert "apt-get install ngspice magic failed" in result.stderr


def test_missing_kit_stops_the_set_up(tmp_path):
    environment, _ = fake_machine(tmp_path, have=("ngspice", "magic"))
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    result = run_setup(environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_unknown_stage_is_refused():
    result = subprocess.run(["bash", str(SCRIPT), "everything"], capture_output=True, text=True)
    assert result.returncode == 2
