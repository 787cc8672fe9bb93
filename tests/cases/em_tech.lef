# A hand-written tech LEF excerpt for tests/test_em.py: the layers that lipsa/em.py reads, with the
# IHP SG13G2 kit's DC current densities and sheet resistances; Cont gives no DC limit.
VERSION 5.8 ;

LAYER Cont
  TYPE CUT ;
  RESISTANCE 22.0 ;
END Cont

LAYER Metal1
  TYPE		ROUTING ;
  WIDTH		0.16 ;
  RESISTANCE RPERSQ 0.135 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE	CUT ;
  RESISTANCE 20 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE		ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2

LAYER Metal3
  TYPE		ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal3

END LIBRARY
