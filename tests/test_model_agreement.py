import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import model_agreement  # noqa: E402
from tools.decks import BenchError  # noqa: E402

# largest difference

TRANSISTOR = {0: 61, 35: 67, 70: 75}


@pytest.mark.parametrize("model, error", [
    ({0: 62, 35: 64, 70: 76}, 3),
    ({0: 58, 35: 68, 70: 76}, 3),
    ({0: 61, 35: 67, 70: 80}, 5),
    ({0: 61, 35: 67, 70: 75}, 0),
])
def test_largest_difference_in_both_orders(model, error):
    assert model_agreement.largest_difference(TRANSISTOR, model) == error
    assert model_agreement.largest_difference(model, TRANSISTOR) == error


@pytest.mark.parametrize("model", [{0: 61, 35: 67}, {}, {0: 61, 35: 67, 71: 75}])
def test_missing_model_code_fails(model):
    with pytest.raises(BenchError):
        model_agreement.largest_difference(TRANSISTOR, model)
    with pytest.raises(BenchError):
        model_agreement.largest_difference(model, TRANSISTOR)
