from dataclasses import dataclass, field


@dataclass(frozen=True)
class Footprint:
    """A primitive's bounding box in um and the parts of its area in um2; the parts add up to the area."""

    width_um: float
    height_um: float
    parts_um2: dict = field(default_factory=dict)
    rows: int = 0
    columns: int = 0
    arrangement: tuple = ()  # names by row, bottom row first, dummies left out

    @property
    def area_um2(self):
        return self.width_um * self.height_um

    def as_dict(self):
        return {"width_um": round(self.width_um, 4), "height_um": round(self.height_um, 4),
                "area_um2": round(self.area_um2, 3),
                **{name: round(value, 3) for name, value in self.parts_um2.items()},
                "rows": self.rows, "columns": self.columns}
