from dataclasses import dataclass, field


@dataclass(frozen=True)
class Term:
    """One quantity of a prediction's equation, in its unit ("" for a ratio or a count)."""
    name: str
    value: float
    unit: str = ""


@dataclass(frozen=True)
class Prediction:
    """A hand prediction of one bench figure at one condition, with the equation that gave it."""
    name: str
    figure: str
    value: float
    unit: str
    corner: str
    at: dict = field(default_factory=dict)
    equation: str = ""
    terms: tuple = ()

    @property
    def condition(self):
        settings = ", ".join(f"{key} {value:g}" for key, value in sorted(self.at.items()))
        return f"{self.corner}, {settings}" if settings else self.corner
