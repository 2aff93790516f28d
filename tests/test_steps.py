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
