# Hand-written case for tests/test_lef.py, which must reject it: rfin is drawn on TopMetal1 to the
# left edge, but the OBS of TopMetal1 covers the whole outline, pin included (an obstruction taken
# from the outline and not from the metal drawn): a router may not enter the pin's layer at its
# edge. vdd reaches the right edge on Metal3 with its OBS beside it, and passes.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obs_on_edge_pin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.000 BY 10.000 ;
  PIN rfin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 3.000 8.000 7.000 ;
    END
  END rfin
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 12.000 8.000 20.000 9.000 ;
    END
  END vdd
  OBS
    LAYER Metal3 ;
      RECT 0.000 0.000 20.000 7.790 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 20.000 10.000 ;
  END
END obs_on_edge_pin

END LIBRARY
