# Expressions and when strings

import pytest

from ugli_check import logic
from ugli_check.errors import InputError


def test_when_is_a_set_of_literals():
    print("compare when strings as literal sets")
    assert logic.literals("!A&TE") == logic.literals("TE&!A")
    assert logic.literals("A'&TE") == logic.literals("!A&TE")
    assert logic.literals("!A&TE") != logic.literals("A&TE")


def test_when_must_be_a_conjunction():
    print("refuse a when that is not a conjunction of literals")
    with pytest.raises(InputError, match="not a conjunction"):
        logic.literals("A|B")
    with pytest.raises(InputError, match="twice"):
        logic.literals("A&!A")


def test_three_state_forms():
    print("evaluate the written and the kit's three_state forms")
    assert logic.evaluate(logic.parse("(!TE)"), {"TE": False})
    assert logic.evaluate(logic.parse("(TE')"), {"TE": False})
    assert not logic.evaluate(logic.parse("(TE_B)"), {"TE_B": False})
    assert logic.evaluate(logic.parse("(!((A&B)&C))"), {"A": True, "B": False, "C": True})


def test_garbled_expression():
    print("refuse a garbled expression")
    with pytest.raises(InputError):
        logic.parse("(A&B")
    with pytest.raises(InputError):
        logic.parse("A & # B")
