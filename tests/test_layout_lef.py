"""Pins keep only Metal1; obstructions are left as Magic wrote them."""
from octick.layout.build import lef_metal_pins

LEF = """MACRO x
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.1 0.1 0.2 0.2 ;
      LAYER Metal1 ;
        RECT 0.3 0.3 0.4 0.4 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.5 0.5 0.6 0.6 ;
  END
END x
"""


def test_gatpoly_leaves_the_pin_only():
    out = lef_metal_pins(LEF)
    pin = out[out.index("PIN A"):out.index("END A")]
    assert "GatPoly" not in pin and "RECT 0.3 0.3 0.4 0.4" in pin
    obs = out[out.index("OBS"):]
    assert "LAYER GatPoly" in obs and "RECT 0.5 0.5 0.6 0.6" in obs
