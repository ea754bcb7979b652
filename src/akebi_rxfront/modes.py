"""TM[1:0] mode table, as decoded by rtl/tm_decode.sv into its test and mon enables."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Mode:
    code: int
    name: str
    test: int
    mon: int

    @property
    def bits(self):
        """The code as tm[1] tm[0], the order of the pin names TM1 TM0."""
        return f"{self.code:02b}"


MODES = (
    Mode(0b00, "normal", test=0, mon=0),
    Mode(0b01, "test tone", test=1, mon=0),
    Mode(0b10, "bias monitor", test=0, mon=1),
    Mode(0b11, "reserved", test=0, mon=0),
)


def mode(code):
    """Mode of a code given as an integer 0 to 3 or as the string tm[1] tm[0], such as "01"."""
    if isinstance(code, str):
        if len(code) != 2 or set(code) - {"0", "1"}:
            raise ValueError(f"TM code {code!r} is not two bits written as tm[1] tm[0]")
        code = int(code, 2)
    elif isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"TM code must be an integer or a bit string, got {code!r}")

    for entry in MODES:
        if entry.code == code:
            return entry
    raise ValueError(f"TM code {code} is outside 0 to 3")
