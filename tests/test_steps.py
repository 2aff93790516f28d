import pytest

from samplecap.engine import runner
from samplecap.pad import steps


LARGEST = max(steps.STEPS_PS)


class FigureContext:
    """Runs whose figures are off the reference by the given errors; the largest step misses by
    1 percent everywhere unless a test says otherwise."""

    def __init__(self, errors):
        self.errors = {(pin, tr, LARGEST, method, "c_rise"): 0.01 for pin in steps.PINS
                       for tr in steps.TRANSITIONS for method, _ in steps.METHODS}
        self.errors.update(errors)      # {(pin, tr, step, method, figure): relative error}

    def point(self, pin, tr, tmax_ps):
        return (pin, tr, tmax_ps)

    def run(self, points):
        outcomes = []
        for pin, tr, step in points:
            figures = {"points": 100.0 / step}
            for figure in steps.FIGURES:
                for method, prefix in steps.METHODS:
                    error = self.errors.get((pin, tr, step, method, figure), 0.0)
                    figures[prefix + figure] = 10.0 * (1 + error)
            outcomes.append(runner.Outcome(True, figures))
        return outcomes, None


def step_errors(errors):
    """c_rise off by the step's error, and every trapezoid figure by twice it, at every point."""
    table = {}
    for pin in steps.PINS:
        for tr in steps.TRANSITIONS:
            for step, error in errors.items():
                table[(pin, tr, step, "integrator", "c_rise")] = error
                for figure in steps.FIGURES:
                    table[(pin, tr, step, "trapezoid", figure)] = 2 * error
    return FigureContext(table)


def test_cheapest_setting_within_the_limit_is_chosen():
    errors = {20.0: 0.0051, 10.0: 0.0049, 5.0: 0.001, 2.5: 0.0}
    _, worst, _, chosen, failures = steps.step_table(step_errors(errors))
    assert chosen == (10.0, "integrator") and not failures
    assert worst[("integrator", 20.0)] > steps.LIMIT


def test_the_largest_step_is_chosen_where_it_stays_within_the_limit():
    errors = {LARGEST: 0.0049, 20.0: 0.001, 10.0: 0.001, 5.0: 0.001, 2.5: 0.0}
    _, worst, _, chosen, _ = steps.step_table(step_errors(errors))
    assert chosen == (LARGEST, "integrator")
    errors[LARGEST] = 0.0051
    _, _, _, chosen, _ = steps.step_table(step_errors(errors))
    assert chosen == (20.0, "integrator")


def test_a_failed_reference_leaves_nothing_chosen():
    class Failing(FigureContext):
        def run(self, points):
            outcomes, _ = super().run(points)
            return [runner.Outcome(False, message="no") if point[2] == 2.5 else outcome
                    for point, outcome in zip(points, outcomes)], None

    _, _, _, chosen, failures = steps.step_table(Failing({}))
    assert chosen is None and failures


# WORST ERROR OVER EVERY FIGURE AND METHOD

def test_worst_error_on_a_receiver_figure_of_one_pin():
    # c_rise within the limit everywhere; c2_fall of PAD at 1.5 ns past it at 20 ps only
    context = FigureContext({("OUT", 0.01, 20.0, "integrator", "c_rise"): 0.004,
                             ("PAD", 1.5, 20.0, "integrator", "c2_fall"): -0.0051,
                             ("PAD", 1.5, 20.0, "trapezoid", "c_rise"): 0.006,
                             ("OUT", 0.3, 10.0, "integrator", "c1_rise"): 0.0049})
    _, worst, _, chosen, failures = steps.step_table(context)
    assert worst[("integrator", 20.0)] == pytest.approx(0.0051, rel=1e-9)
    assert worst[("integrator", 10.0)] == pytest.approx(0.0049, rel=1e-9)
    assert chosen == (10.0, "integrator") and not failures


def test_worst_error_in_both_orders():
    for first, second in ((0.003, 0.0051), (0.0051, 0.003)):
        context = FigureContext({("OUT", 0.3, 20.0, "integrator", "c_rise"): first,
                                 ("OUT", 0.3, 20.0, "integrator", "c2_fall"): second,
                                 ("OUT", 0.3, 20.0, "trapezoid", "c_rise"): 0.01})
        _, worst, _, chosen, _ = steps.step_table(context)
        assert worst[("integrator", 20.0)] == pytest.approx(0.0051, rel=1e-9)
        assert chosen == (10.0, "integrator")


def test_worst_error_of_the_trapezoid_method():
    # the integrator fails at 20 ps; the trapezoid sum is chosen there only when every one of
    # its figures is within the limit
    for rise, receiver in ((0.001, 0.0051), (0.0051, 0.001), (0.001, 0.0049)):
        context = FigureContext({("PAD", 0.01, 20.0, "integrator", "c_fall"): 0.006,
                                 ("OUT", 1.5, 20.0, "trapezoid", "c_rise"): rise,
                                 ("OUT", 1.5, 20.0, "trapezoid", "c1_fall"): -receiver})
        _, worst, _, chosen, _ = steps.step_table(context)
        assert worst[("trapezoid", 20.0)] == pytest.approx(max(rise, receiver), rel=1e-9)
        expected = (20.0, "trapezoid") if max(rise, receiver) <= steps.LIMIT else (10.0, "integrator")
        assert chosen == expected
