# Hand-written case for tests/test_lef.py, which must reject it: a 20 x 10 um macro whose input pin
# rfin is TopMetal1 1.06 um inside the left edge (as a MIM top plate is inside its bottom plate),
# ringed by OBS of TopMetal1, with TopMetal2 and Metal5 obstructed over the whole outline: no layer
# reaches it. vdd reaches the right edge on Metal3 with its OBS beside it, and passes.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inner_pin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.000 BY 10.000 ;
  PIN rfin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.060 3.000 8.000 7.000 ;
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
    LAYER Metal5 ;
      RECT 0.000 0.000 20.000 10.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 20.000 3.000 ;
      RECT 0.000 3.000 1.060 7.000 ;
      RECT 8.000 3.000 20.000 7.000 ;
      RECT 0.000 7.000 20.000 10.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 20.000 10.000 ;
  END
END inner_pin

END LIBRARY
