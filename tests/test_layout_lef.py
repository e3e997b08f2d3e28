from octick.layout.build import finish_lef

LEF = """VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
MACRO x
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
    out = finish_lef(LEF)
    pin = out[out.index("PIN A"):out.index("END A")]
    assert "GatPoly" not in pin and "RECT 0.3 0.3 0.4 0.4" in pin
    obs = out[out.index("OBS"):]
    assert "LAYER GatPoly" in obs and "RECT 0.5 0.5 0.6 0.6" in obs


def test_obsolete_statement_goes():
    out = finish_lef(LEF)
    assert "NOWIREEXTENSIONATPIN" not in out and out.startswith("VERSION 5.7 ;\nMACRO x")
