import os

import pytest

from samplecap import build, netlist, surrogate, table


@pytest.fixture(scope="session")
def extraction(tmp_path_factory):
    """One extraction of the pad for the session. Every command that makes a context prepares
    the extracted view, and the extraction is reused where its stamp matches."""
    folder = tmp_path_factory.mktemp("extraction")
    netlist.prepare(netlist.LIBERTY_VIEW, out_dir=str(folder / "build" / "netlist"))
    return folder / "build" / "extract"


@pytest.fixture(scope="session")
def models_file(tmp_path_factory):
    """Fitted models of the committed sweep table: the build's own file where it was fitted to
    the table's rows, otherwise a fit made here by the build's code."""
    process = "tt"
    _, rows = table.read_sweep_table(build.sweep_table_path(process))
    built = build.models_path(os.path.join(build.ROOT, "build"), process)
    try:
        surrogate.load_models(built, rows, process)
        return built
    except surrogate.SurrogateError:
        pass
    path = str(tmp_path_factory.mktemp("surrogate") / f"{process}.json")
    surrogate.save_models(surrogate.fit_all(rows), rows, path, process)
    return path
