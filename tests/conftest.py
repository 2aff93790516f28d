import os

import pytest

from samplecap import build
from samplecap.models import stored
from samplecap.pad import netlist
from samplecap.pad import views
from samplecap.models import surrogate
from samplecap.pad import table


@pytest.fixture(scope="session")
def extraction(tmp_path_factory):
    """One extraction of the pad for the session. Every command that makes a context prepares
    the extracted view, and the extraction is reused where its stamp matches."""
    folder = tmp_path_factory.mktemp("extraction")
    views.prepare(netlist.LIBERTY_VIEW, out_dir=str(folder / "build" / "netlist"))
    return folder / "build" / "extract"


@pytest.fixture(scope="session")
def models_file():
    """The committed hyperparameters of the committed sweep table."""
    return stored.models_path("tt")
