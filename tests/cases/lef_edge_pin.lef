# Hand-written case for tests/test_lef.py, which must pass it: every pin reaches an edge on its own
# layer (rfin left on TopMetal1, vdd right on Metal3, sel0 top on Metal4), and each layer's OBS
# covers only the metal drawn there, bloated, beside the pins; TopMetal2 holds nothing, so it has
# no OBS.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edge_pin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.000 BY 10.000 ;
  PIN rfin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.060 1.060 8.000 8.940 ;
        RECT 0.000 4.180 1.060 5.820 ;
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
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 15.000 6.000 15.200 10.000 ;
    END
  END sel0
  OBS
    LAYER Metal3 ;
      RECT 10.000 1.000 20.000 7.790 ;
    LAYER Metal4 ;
      RECT 10.000 1.000 14.790 5.000 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 9.000 10.000 ;
    LAYER TopMetal1 ;
      RECT 9.640 1.000 18.000 5.000 ;
  END
END edge_pin

END LIBRARY
