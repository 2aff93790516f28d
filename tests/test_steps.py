import pytest

from samplecap import runner, steps


class FakeContext:
    def __init__(self, errors):
        self.errors = errors            # relative error of each step against the reference

    def point(self, pin, tr, tmax_ps):
        return (pin, tr, tmax_ps)

    def run(self, points):
        outcomes = []
        for pin, tr, step in points:
            figures = {"points": 100.0 / step}
            for figure in steps.FIGURES:
                figures[figure] = 10.0
                figures["trapezoid_" + figure] = 10.0 * (1 + 2 * self.errors[step])
            figures["c_rise"] = 10.0 * (1 + self.errors[step])
            outcomes.append(runner.Outcome(True, figures))
        return outcomes, None


def test_cheapest_setting_within_the_limit_is_chosen():
    errors = {20.0: 0.0051, 10.0: 0.0049, 5.0: 0.001, 2.5: 0.0}
    _, worst, _, chosen, failures = steps.step_table(FakeContext(errors))
    assert chosen == (10.0, "integrator") and not failures
    assert worst[("integrator", 20.0)] > steps.LIMIT


def test_a_failed_reference_leaves_nothing_chosen():
    class Failing(FakeContext):
        def run(self, points):
            outcomes, _ = super().run(points)
            return [runner.Outcome(False, message="no") if point[2] == 2.5 else outcome
                    for point, outcome in zip(points, outcomes)], None

    _, _, _, chosen, failures = steps.step_table(Failing({20.0: 0.0, 10.0: 0.0, 5.0: 0.0, 2.5: 0.0}))
    assert chosen is None and failures


# WORST ERROR OVER EVERY FIGURE AND METHOD

class FigureContext:
    def __init__(self, errors):
        self.errors = errors            # {(pin, tr, step, method, figure): relative error}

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
