import pytest

from agc_primitives.records import MeasureError, by_condition, conditions, figure_name, table_name

FLAGS = {"iref_ends": ["iref18", "iref22"], "cm_ends": ["cm230", "cm270"]}


def test_own_condition_when_no_flag_is_set():
    assert conditions(FLAGS, {}) == [""]
    assert conditions(FLAGS, {"SIGNOFF_IREF_ENDS": "0", "SIGNOFF_CM_ENDS": "0.0"}) == [""]


@pytest.mark.parametrize("environ, labels", [
    ({"SIGNOFF_IREF_ENDS": "1.0"}, ["iref18", "iref22"]),
    ({"SIGNOFF_CM_ENDS": "1"}, ["cm230", "cm270"]),
    ({"SIGNOFF_CM_ENDS": "1", "SIGNOFF_IREF_ENDS": "1"}, ["iref18", "iref22", "cm230", "cm270"]),
])
def test_flags_add_their_conditions_in_order(environ, labels):
    assert conditions(FLAGS, environ) == labels


@pytest.mark.parametrize("text", ["", "yes", "0.5", "-1", "nan"])
def test_garbled_flag_is_refused(text):
    with pytest.raises(MeasureError, match="SIGNOFF_IREF_ENDS is '.*', not 0 or 1"):
        conditions(FLAGS, {"SIGNOFF_IREF_ENDS": text})


def test_names():
    assert table_name("gain_sweep.txt", "") == "gain_sweep.txt"
    assert table_name("gain_sweep.txt", "iref18") == "gain_sweep_iref18.txt"
    assert table_name("settle_max_gain_tran.txt", "iref22") == "settle_max_gain_tran_iref22.txt"
    assert figure_name("gain_max_db", "") == "gain_max_db"
    assert figure_name("gain_max_db", "cm230") == "gain_max_cm230_db"
    assert figure_name("settle_us", "iref18") == "settle_iref18_us"


def test_by_condition_names_each_condition_and_keeps_order():
    def compute(label):
        return {"gain_max_db": {"": 1.0, "iref18": 2.0, "iref22": 3.0}[label], "idd_ma": 0.5}

    assert by_condition(FLAGS, compute, {}) == {"gain_max_db": 1.0, "idd_ma": 0.5}
    assert by_condition(FLAGS, compute, {"SIGNOFF_IREF_ENDS": "1"}) == {
        "gain_max_iref18_db": 2.0, "idd_iref18_ma": 0.5, "gain_max_iref22_db": 3.0, "idd_iref22_ma": 0.5}
