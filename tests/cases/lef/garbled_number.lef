# ============================================================================
# garbled_number.lef   written for the LEF test, m2 width garbled
# ============================================================================
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  PITCH 0.5 ;
  WIDTH 0.2 ;
END m1

LAYER m2
  TYPE ROUTING ;
  PITCH 0.6 ;
  WIDTH 0.2S ;
  SPACING 0.28 ;
  RESISTANCE RPERSQ 0.1 ;
END m2

LAYER m3
  TYPE ROUTING ;
  PITCH 0.7 ;
  WIDTH 0.35 ;
END m3

END LIBRARY
