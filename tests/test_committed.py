import os

from samplecap import build, surrogate, table


def test_committed_hyperparameters_write_the_committed_liberty(tmp_path):
    """Every posterior recomputed from the committed table and hyperparameters writes the
    committed Liberty of every released corner, to the writer's printed digits."""
    header, rows = table.read_sweep_table(build.sweep_table_path("tt"))
    models = surrogate.load_models(build.models_path("tt"), rows, "tt")
    staged = build.write_corner_libraries(models, "tt", table.index_of(header), str(tmp_path),
                                          "samplecap build --process tt",
                                          leave_out=build.listed_corners())
    assert staged
    for name, path in staged.items():
        committed = os.path.join(build.ROOT, "liberty", name, "samplecap_gpiov2.lib")
        with open(path) as written, open(committed) as kept:
            assert written.read() == kept.read(), name
