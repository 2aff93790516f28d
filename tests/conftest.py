import pytest

from samplecap import netlist


@pytest.fixture(scope="session")
def extraction(tmp_path_factory):
    """One extraction of the pad for the session. Every command that makes a context prepares
    the extracted view, and the extraction is reused where its stamp matches."""
    folder = tmp_path_factory.mktemp("extraction")
    netlist.prepare(netlist.LIBERTY_VIEW, out_dir=str(folder / "build" / "netlist"))
    return folder / "build" / "extract"
