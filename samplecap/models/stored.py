import os

from samplecap import corners
from samplecap.engine.procedure import file_hash
from samplecap.errors import BuildFailed
from samplecap.models import surrogate
from samplecap.pad import netlist, table
from samplecap.paths import ROOT


def sweep_table_path(process, root=ROOT):
    return os.path.join(root, "char", f"{process}.csv")


def record_path(process, root=ROOT):
    """The record of the full build that wrote a process's sweep table."""
    return os.path.join(root, "char", f"{process}_build.txt")


def models_path(process, root=ROOT):
    """The committed hyperparameters of a process's surrogates, beside its sweep table."""
    return os.path.join(root, "char", f"{process}.json")


def table_path(corner_name):
    return os.path.join(ROOT, "char", f"{corner_name}.csv")


def hash_problems(header, current):
    return [f"{name} (table {header.get(name)}, now {value})" for name, value in current.items()
            if header.get(name) != value]


def sweep_hashes(context):
    name = table.netlist_hash_name(netlist.LIBERTY_VIEW)
    return {name: context.hashes[name], **{key: value for key, value in context.hashes.items()
                                           if not key.startswith("netlist_sha256_")}}


def base_hashes(process, root=ROOT):
    """For a process modelled on tt, the hashes of the tt table and hyperparameters that its
    surrogates stand on, so that a tt rebuild fails its hash check; none for tt."""
    if process == corners.BASE_PROCESS:
        return {}
    paths = {"base_table_sha256": sweep_table_path(corners.BASE_PROCESS, root),
             "base_models_sha256": models_path(corners.BASE_PROCESS, root)}
    missing = [path for path in paths.values() if not os.path.exists(path)]
    if missing:
        raise BuildFailed(f"process {process} is modelled on the {corners.BASE_PROCESS} "
                          f"surrogates, but {', '.join(missing)} is missing")
    return {name: file_hash([path]) for name, path in paths.items()}


def base_models(context, process):
    """The frozen tt surrogates that a process modelled on tt stands on, from the committed tt
    table and hyperparameters, which must come from the current netlist, decks and measurement
    code; None for tt."""
    return load_base(process, sweep_hashes(context))


def load_base(process, current=None):
    """The committed tt surrogates for a process modelled on tt, and None for tt; where the
    current source hashes are given, the tt table must have been made by them."""
    if process == corners.BASE_PROCESS:
        return None
    base = corners.BASE_PROCESS
    try:
        header, rows = table.read_sweep_table(sweep_table_path(base))
    except table.TableError as error:
        raise BuildFailed(f"the {base} surrogates are not read: {error}") from None
    differ = hash_problems(header, current) if current is not None else []
    if differ:
        raise BuildFailed(f"the {base} table was made by other sources ({', '.join(differ)}), so "
                          f"process {process} cannot stand on it: build {base} first")
    try:
        return surrogate.load_models(models_path(base), rows, base)
    except surrogate.SurrogateError as error:
        raise BuildFailed(f"the {base} surrogates are not loaded: {error}") from None
