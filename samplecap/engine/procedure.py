import hashlib
import importlib
import os

from samplecap.errors import ProjectError
from samplecap.paths import ROOT

# procedure name to the module that defines it; a worker process imports only the one it runs
MODULES = {
    "pin_cap": "samplecap.pad.procedure",
    "cell_arc": "samplecap.cells.procedure",
    "cell_leakage": "samplecap.cells.procedure",
}


# The deck is keyed with the netlist and the models named, not by their paths, so that a checkout
# in any folder, and a kit under any PDK_ROOT, give the same keys. Their contents enter the key as
# included files.
KEY_NETLIST = "NETLIST"
KEY_MODELS = "MODELS"


class ProcedureError(ProjectError, KeyError):
    def __str__(self):
        return str(self.args[0])


class Procedure:
    """A measurement that the engine runs: its points, deck, figures and table columns. The
    engine knows a procedure only through these names."""
    name = ""
    version = ""                 # changes whenever a figure's meaning changes; enters every key
    code = ()                    # files that turn a deck into figures, as paths from the checkout
    templates = ()               # deck templates and their data, whose hash the table records
    figures = ()                 # figure names of an ok run
    columns = ()                 # columns of its measurement table
    recorded = ()                # values of a run's self-checks, stored beside its figures
    failures = ()                # exception types of a run that fails a self-check
    liberty_group = ""           # the Liberty group that its figures are written into
    fresh_worker_per_load = False    # each load key's points go to a worker of their own

    def sort_key(self, point):
        raise NotImplementedError

    def load_key(self, point):
        """Points with the same load key share one loaded circuit in a worker."""
        raise NotImplementedError

    def render(self, point, netlist, models):
        raise NotImplementedError

    def key_text(self, point, netlist, models):
        """The deck text that keys a point, with the netlist and models named by KEY_NETLIST and
        KEY_MODELS; netlist and models are the paths that the session runs."""
        return self.render(point, KEY_NETLIST, KEY_MODELS)

    def measure(self, worker, point):
        """The run's figures as an Outcome; a self-check raises one of the failure types."""
        raise NotImplementedError

    def code_sha256(self):
        return file_hash(self.code)

    def measurement_version(self):
        """The version and the hash of the measurement code, part of every cache key."""
        return f"{self.version} {self.code_sha256()}"

    def alter_commands(self, point):
        """Commands that take a loaded circuit of the same load key to this point."""
        raise NotImplementedError

    def template_hash(self):
        return file_hash(self.templates)


def file_hash(paths):
    digest = hashlib.sha256()
    for path in paths:
        with open(os.path.join(ROOT, path) if not os.path.isabs(path) else path, "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()


def get(name):
    """The registered procedure of that name."""
    if isinstance(name, Procedure):
        return name
    if name not in MODULES:
        raise ProcedureError(f"unknown measurement procedure {name!r}; known: {', '.join(MODULES)}")
    module = importlib.import_module(MODULES[name])
    return module.PROCEDURES[name]
