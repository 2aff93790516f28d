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

# The pad's measurement code without its comments and blank lines, as it stood when its stored
# runs were keyed measure-8 (samplecap/pad/procedure.py says why the hash of that version is kept).
# A change here changes what a pad run computes, so it takes a new version.
PAD_CODE_DIGEST = "a7930e1953fc29a1a0b5a6767355e3828a8d90b6272f01b66966e3fef786f87e"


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

