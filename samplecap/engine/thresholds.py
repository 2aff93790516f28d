from dataclasses import dataclass


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing at which delay and slew are taken. The same object sets the
    measurement's trigger levels and writes the Liberty header, so the two cannot disagree."""
    delay: float = 0.5                 # input and output, both edges
    slew_lower: float = 0.2
    slew_upper: float = 0.8
    slew_derate: float = 1.0           # a table's transition is the 20 to 80 percent time itself

    def __post_init__(self):
        if not 0.0 < self.slew_lower < self.delay < self.slew_upper < 1.0:
            raise ValueError(f"thresholds out of order: {self}")
        if not self.slew_derate > 0.0:
            raise ValueError(f"slew derate must be positive, got {self.slew_derate}")

    def ramp_time(self, transition):
        """Full 0 to 100 percent time of a straight ramp whose slew is the given transition."""
        return transition / (self.slew_derate * (self.slew_upper - self.slew_lower))

    def slew(self, lower_to_upper_time):
        """A table's transition from the measured time between the slew thresholds."""
        return lower_to_upper_time * self.slew_derate

    def liberty_attributes(self):
        """Liberty's threshold attributes as (name, value) in the order that the writers print."""
        attributes = []
        for edge in ("rise", "fall"):
            attributes += [(f"input_threshold_pct_{edge}", percent(self.delay)),
                           (f"output_threshold_pct_{edge}", percent(self.delay)),
                           (f"slew_lower_threshold_pct_{edge}", percent(self.slew_lower)),
                           (f"slew_upper_threshold_pct_{edge}", percent(self.slew_upper))]
        attributes.append(("slew_derate_from_library", format(self.slew_derate, "g")))
        return attributes


def percent(share):
    return format(round(100.0 * share, 6), "g")


# the kit's hd Liberty states these
HD = Thresholds()
