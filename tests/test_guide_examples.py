# Examples of the primitive library's guide

import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GUIDE = ROOT / "doc" / "primitives.rst"
LIMITS = "signoff/primitives.limits.toml"


def code_blocks(text, language):
    """The bodies of the guide's code blocks in one language, unindented, in order."""
    lines = text.splitlines()
    blocks = []
    for index, line in enumerate(lines):
        if line.strip() != f".. code-block:: {language}":
            continue
        body = []
        for following in lines[index + 1 :]:
            if following.strip() and not following.startswith("   "):
                break
            body.append(following[3:])
        blocks.append("\n".join(body).strip() + "\n")
    return blocks


def only_block(language):
    blocks = code_blocks(GUIDE.read_text(), language)
    assert len(blocks) == 1, f"the guide has {len(blocks)} {language} blocks, not one"
    return blocks[0]


@pytest.fixture(scope="module")
def example_run(tmp_path_factory):
    """Run the guide's script in a folder of its own; return the folder."""
    folder = tmp_path_factory.mktemp("guide")
    (folder / "example.py").write_text(only_block("python"))
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    print(f"running the guide's script in {folder}", flush=True)
    done = subprocess.run(
        [sys.executable, "example.py"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_code_blocks_read():
    text = ".. code-block:: toml\n\n   a = 1\n\n   [b]\n   c = 2\n\nText\n"
    assert code_blocks(text, "toml") == ["a = 1\n\n[b]\nc = 2\n"]
    assert code_blocks(text, "python") == []


def test_script_writes_gds_and_netlist(example_run):
    config = tomllib.loads(only_block("toml"))
    for cell in config["library"]["cells"]:
        layout = example_run / config["library"]["layout"].format(cell=cell)
        schematic = example_run / config["library"]["schematic"].format(cell=cell)
        print(f"{cell}: {layout.relative_to(example_run)}, {schematic.relative_to(example_run)}")
        assert [top.name for top in gdstk.read_gds(str(layout)).top_level()] == [cell]
        assert f".subckt {cell} D G S VSS" in schematic.read_text()


def test_configuration_includes_the_limits():
    config = tomllib.loads(only_block("toml"))
    assert config["include"] == LIMITS
    assert (ROOT / LIMITS).is_file()
    assert config["library"]["cells"]


def test_commands_name_one_configuration():
    commands = [shlex.split(line) for line in only_block("console").splitlines() if line.strip()]
    print(commands)
    assert [command[:2] for command in commands] == [["signoff", "validate"], ["signoff", "run"]]
    assert commands[0][2] == commands[1][2]
    assert commands[1][3:] == ["--only", "drc,lvs,pex"]
