import shutil
from pathlib import Path

import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from ibis import generate, reader
from ibis.generate import AMI_NAME, INPUT_MODEL, LIBRARY_NAME

ROOT = Path(__file__).parent.parent
COMMITTED = ROOT / "ibis" / generate.FILE_NAME
REGENERATED = ROOT / "build" / "ibis" / generate.FILE_NAME
LIBRARY = ROOT / "build" / "ami" / LIBRARY_NAME
AMI_FILE = ROOT / "ami" / AMI_NAME
LINE = f"Executable  Linux_gcc_64  {LIBRARY_NAME}  {AMI_NAME}\n"
BLOCK = f"[Algorithmic Model]\n{LINE}[End Algorithmic Model]\n"
UI = 125e-12
DT = UI / 32


def variant(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / generate.FILE_NAME
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is not built; run make ami")
    return LIBRARY


# THE LINE AS PARSED

def test_committed_file_names_the_pair():
    line = reader.executable(reader.read(COMMITTED))
    assert tuple(line) == (None, "linux", "64", "prelock_rx.so", "prelock_rx.ami")


def test_block_sits_in_the_receiver_model():
    text = COMMITTED.read_text()
    start = text.index(f"[Model]  {INPUT_MODEL}")
    assert start < text.index(BLOCK) < text.index(f"[Model]  {generate.SERIES_MODEL}")
    ibis = reader.read(COMMITTED)
    assert ibis.models[INPUT_MODEL].get_ami_files(is_tx=False) == (LIBRARY_NAME, AMI_NAME)
    assert not ibis.models[generate.SERIES_MODEL].is_ami


def test_regenerated_file_names_the_same_pair():
    assert REGENERATED.is_file(), f"no regenerated model {REGENERATED}; run make ibis first"
    assert reader.executable(reader.read(REGENERATED)) == reader.executable(reader.read(COMMITTED))


def test_names_are_those_the_project_builds():
    makefile = (ROOT / "Makefile").read_text()
    assert f"build/ami/{LIBRARY_NAME}:" in makefile
    assert AMI_FILE.is_file()


# THE PAIR AS A BOARD TEAM RECEIVES IT

def test_kit_folder_loads_through_pyibisami(tmp_path, library):
    for source in (COMMITTED, library, AMI_FILE):
        shutil.copy(source, tmp_path / source.name)
    line = reader.executable(reader.read(tmp_path / generate.FILE_NAME))
    reserved, specific = reader.ami_parameters(tmp_path / line.ami)
    assert reserved["Ignore_Bits"].pvalue == 4608
    assert "ppm" in specific

    configurator = AMIParamConfigurator((tmp_path / line.ami).read_text())
    initializer = AMIModelInitializer(dict(configurator.input_ami_params))
    initializer.sample_interval = DT
    initializer.bit_time = UI
    initializer.channel_response = [0.0, 1 / DT] + [0.0] * 126
    model = AMIModel(str(tmp_path / line.dll))
    model.initialize(initializer)
    assert model.msg.startswith(b"prelock_rx:")


def test_reader_checks_the_ami_file_it_names(tmp_path, capsys):
    assert reader.main([str(COMMITTED), "--runs", str(tmp_path), "--ami-folder", str(tmp_path)]) == 1
    assert f"no AMI parameter file: {tmp_path / AMI_NAME}" in capsys.readouterr().err


# MISSING OR GARBLED LINE

@pytest.mark.parametrize("old, new", [
    (BLOCK, ""),
    (LINE, ""),
    (LINE, LINE + LINE),
    ("[End Algorithmic Model]\n", ""),
    ("Linux_gcc_64", "Linux_gcc"),
    ("Linux_gcc_64", "Linux_gcc_32"),
    ("Linux_gcc_64", "Windows_VisualStudio_64"),
    (f"{LIBRARY_NAME}  {AMI_NAME}", LIBRARY_NAME),
    (f"{LIBRARY_NAME}  {AMI_NAME}", f"{AMI_NAME}  {LIBRARY_NAME}"),
    (LIBRARY_NAME, "prelock_tx.so"),
    (f"  {AMI_NAME}", "  prelock_rx.txt"),
    ("Executable  ", "Executable_Rx  "),
    ("Executable  ", "Executabel  "),
])
def test_bad_executable_line_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        reader.executable(reader.read(variant(tmp_path, old, new)))


def test_block_in_the_series_model_fails(tmp_path):
    path = variant(tmp_path, "[R Series]  100  120  80\n", f"[R Series]  100  120  80\n{BLOCK}")
    with pytest.raises(ValueError):
        reader.executable(reader.read(path))


# THE .AMI FILE

def test_ami_file_reads():
    reserved, specific = reader.ami_parameters(AMI_FILE)
    assert reserved["GetWave_Exists"].pvalue is True
    assert {"ppm", "pi_code", "gain_override", "k1", "k2", "quiet_words", "acq_timeout"} <= set(specific)


def test_missing_ami_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reader.ami_parameters(tmp_path / AMI_NAME)


@pytest.mark.parametrize("old, new", [
    ("(GetWave_Exists (Usage Info) (Type Boolean) (Value True)",
     "(GetWave_Exists (Usage Info) (Type Boolean) (Value False)"),
    ("(Ignore_Bits (Usage Info) (Type Integer) (Value 4608)", "(Ignore_Bits (Usage Info) (Type Integer) (Value"),
    ("(Type Float) (Range 0 -6000 6000)", "(Type Float) (Range 0 -6000"),
])
def test_garbled_ami_file_fails(tmp_path, old, new):
    text = AMI_FILE.read_text()
    assert old in text
    path = tmp_path / AMI_NAME
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        reader.ami_parameters(path)


def test_truncated_ami_file_fails(tmp_path):
    path = tmp_path / AMI_NAME
    path.write_text(AMI_FILE.read_text()[:400])
    with pytest.raises(ValueError):
        reader.ami_parameters(path)
