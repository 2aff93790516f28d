import io
import hashlib
import tokenize

import pytest

from samplecap import build
from samplecap.engine import procedure
from samplecap.models.sweep import Condition
from samplecap.pad import procedure as pad_procedure

# first run of char/tt.csv: OUT at 0.01 ns, 1.35 V, -40 C, a start point of the tt sweep
OUT_START_KEY = "660555959cf78765"

# The pad's measurement code without its comments and blank lines (samplecap/pad/procedure.py says
# why the hash of the measure-8 files is kept). When it changes, either a pad run computes
# something else, and pin_cap takes a new version, or the change only schedules runs and the
# digest is recorded again here with the change named:
#   a7930e19... as the stored runs were keyed measure-8;
#   28c15284... the runner's load groups, which give each load key of a procedure that asks for it
#   a worker of its own (pin_cap does not ask, and its chunks are as before).
PAD_CODE_DIGEST = "28c1528417fe771512755673b21d368787898d1491552bb18b079fc075ed71a2"


def code_digest(paths):
    """SHA-256 of the code with its comments, trailing blanks and blank lines taken out. The
    comments are found by tokenize, whose COMMENT tokens are the same in every Python that we
    run, while its other tokens (f-strings) differ between 3.11 and 3.12."""
    digest = hashlib.sha256()
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        lines = text.splitlines()
        for token in tokenize.generate_tokens(io.StringIO(text).readline):
            if token.type == tokenize.COMMENT:
                row, column = token.start
                lines[row - 1] = lines[row - 1][:column]
        kept = [line.rstrip() for line in lines if line.strip()]
        digest.update(("\n".join(kept) + "\n").encode())
    return digest.hexdigest()


def test_a_pad_run_keeps_its_measure_8_key(extraction):
    context = build.Context("tt_025C_1v80", jobs=1, build_dir=str(extraction.parent),
                            progress=False)
    point = context.sweep_point("OUT", Condition(0.01, 1.35, -40.0))
    assert context.key(point)[0][:len(OUT_START_KEY)] == OUT_START_KEY
    assert context.hashes["measurement_code_sha256"] == pad_procedure.MEASURE_8_CODE_SHA256


def test_the_pad_code_is_the_code_of_its_version():
    pad = procedure.get("pin_cap")
    assert pad.version == "measure-8"
    assert code_digest(pad.code) == PAD_CODE_DIGEST, (
        "the pad's measurement code changed: give pin_cap a new version")


def test_the_registry_gives_each_procedure_and_refuses_an_unknown_one():
    assert procedure.get("pin_cap").name == "pin_cap"
    assert procedure.get("cell_arc").name == "cell_arc"
    assert procedure.get("cell_leakage").name == "cell_leakage"
    with pytest.raises(procedure.ProcedureError, match="unknown measurement procedure 'nokit'"):
        procedure.get("nokit")

