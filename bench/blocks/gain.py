# Gain rule of the lane bench
from bench.blocks import superposition

# Gain choice: from the mode's own setting down, the first whose stages all steer at most their
# target share of the pair current and whose one level lies inside dlev's reach, which is
# 92 codes (127 less the worst trim of the slicer bench) at the lowest threshold LSB.
# The target sits 4% under the 0.3 budget for every stage, because on the short fibre at slow a
# level run read the summers at 0.297 where the superposition pulses at the model's tap read
# 0.310. A first-stage target of 0.25 took the long fibre at slow to divider code 2, where its
# front-end noise rose from 1.75 to 2.40 mV rms and the logic bench's quarter-light case at slow
# failed its check.
STEERING_TARGET = 0.28
REACH_MV = 150.0

# Level at each first-stage load code over the level at code 3, from the level runs at slow.
# The gain choice skips a code whose level, scaled from the last run, would still fail by
# more than CLEAR_MARGIN, so that it runs fewer level runs in turn.
LOAD_SCALE = (0.50, 0.60, 0.75, 1.0)
CLEAR_MARGIN = 1.1

# Share of the signal current that M1 keeps at each divider code, from bench/frontend.sp at
# slow on the short fibre's mean light. The gain choice skips divider codes in the same way.
DIVIDE_SHARE = (1.0, 0.68, 0.35, 0.30)


class GainChoice:
    """The written gain rule, one parked level run a step, from a mode's own setting toward less gain.

    The divider is the only cut ahead of the first CTLE stage, so a first stage that steers too
    far steps the divider code up, with the load code back at its top. Otherwise each step lowers
    the first stage's load code, and once that is at its lowest, a one level beyond dlev's reach
    takes the summers from gain code 2 to 1. The gain code shunts the summer's output, so it
    moves the level but not the summer's steering.
    """

    def __init__(self, fibre, mode):
        self.fibre = fibre
        self.mode = dict(mode)
        self.steps = []
        self.done = False

    def setting(self):
        return self.mode["divide"], self.mode["load"]

    def job(self, setting, folder, feedback):
        """The parked level run at the present setting, as a named job."""
        mode = dict(self.mode)
        name = f"level_{self.fibre}_{mode['gain']}{mode['divide']}{mode['load']}"
        return name, lambda: superposition.run_level(setting, self.fibre, mode, folder / name, feedback)

    def judge(self, records):
        """Record one level run and move to the next setting, or stop."""
        main = records["main_mv"]
        level = records["ones_mv"] / 2
        steering = records["steering"]
        self.steps.append({"gain": self.mode["gain"], "divide": self.mode["divide"], "load": self.mode["load"],
                           "main_mv": main,
                           "one_level_mv": level, **{f"steering_{stage}": value for stage, value in steering.items()}})
        later = [stage for stage in steering if stage != "ctle1"]
        divide = self.mode["divide"]
        if steering["ctle1"] > STEERING_TARGET and divide < len(DIVIDE_SHARE) - 1:
            target = divide + 1
            while (target < len(DIVIDE_SHARE) - 1 and steering["ctle1"] * DIVIDE_SHARE[target] / DIVIDE_SHARE[divide]
                   > STEERING_TARGET * CLEAR_MARGIN):
                target += 1
            self.mode.update(divide=target, load=3)
        elif (any(steering[stage] > STEERING_TARGET for stage in later) or level > REACH_MV) and self.mode["load"] > 0:
            load = self.mode["load"]
            target = load - 1
            while target > 0 and self.fails_clearly(steering, later, level, LOAD_SCALE[target] / LOAD_SCALE[load]):
                target -= 1
            self.mode["load"] = target
        elif level > REACH_MV and self.mode["gain"] == 2:
            self.mode["gain"] = 1
        else:
            self.done = True

    @staticmethod
    def fails_clearly(steering, later, level, scale):
        """Whether a later stage's steering or the one level, scaled, would fail by more than CLEAR_MARGIN."""
        worst = max(steering[stage] for stage in later)
        return worst * scale > STEERING_TARGET * CLEAR_MARGIN or level * scale > REACH_MV * CLEAR_MARGIN

    def report(self):
        lines = []
        for step in self.steps:
            shares = ", ".join(f"{name[9:]} {value:.3f}" for name, value in step.items() if name.startswith("steering_"))
            lines.append(f"gain choice: {self.fibre} fibre, gain {step['gain']}, divide {step['divide']},"
                         f" load {step['load']}: main cursor"
                         f" {step['main_mv']:.1f} mV, one level {step['one_level_mv']:.1f} mV, steering {shares}")
        lines.append(f"gain choice: {self.fibre} fibre takes gain {self.mode['gain']}, divide {self.mode['divide']},"
                     f" load {self.mode['load']}")
        return "\n".join(lines)
