import os

import pytest

from samplecap import build
from samplecap.liberty import release
from samplecap.models import stored
from samplecap import corners
from samplecap.models import holdout
from samplecap.models import surrogate
from samplecap.pad import table


@pytest.mark.parametrize("process", corners.PROCESSES)
def test_committed_hyperparameters_write_the_committed_liberty(tmp_path, process):
    """Every posterior recomputed from the committed table and hyperparameters, on the committed
    tt surrogates for ss and ff, writes the committed Liberty of every released corner, to the
    writer's printed digits."""
    header, rows = table.read_sweep_table(stored.sweep_table_path(process))
    models = surrogate.load_models(stored.models_path(process), rows, process,
                                   base=stored.load_base(process))
    staged = release.write_corner_libraries(models, process, holdout.RELEASE_INDEX, str(tmp_path),
                                          f"samplecap build --process {process}",
                                          leave_out=release.listed_corners())
    assert staged
    for name, path in staged.items():
        committed = os.path.join(build.ROOT, "liberty", name, "samplecap_gpiov2.lib")
        with open(path) as written, open(committed) as kept:
            assert written.read() == kept.read(), name


@pytest.mark.parametrize("process", corners.PROCESSES[1:])
def test_committed_tables_of_ss_and_ff_stand_on_the_committed_tt_build(process):
    header = table.read_header(stored.sweep_table_path(process))
    for name, digest in stored.base_hashes(process).items():
        assert header[name] == digest, name
