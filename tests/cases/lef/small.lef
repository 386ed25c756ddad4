# ============================================================================
# small.lef   written for the LEF test, three routing layers
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

SITE core
  CLASS CORE ;
  SIZE 0.5 BY 2.5 ;
END core

LAYER well
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ; # inside a string" ;
END well

LAYER m1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.5 0.4 ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
  RESISTANCE RPERSQ 1.5 ;
END m1

LAYER v1
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
END v1

LAYER m2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.6 ;
  WIDTH 0.25 ;                # m2 width
  # SPACING 0.1 ;             commented out
  SPACING 0.5 RANGE 3 100 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0 1.5
     WIDTH 0 0.3 0.35
     WIDTH 3 0.5 0.6 ;
  SPACING 0.28 ;
  RESISTANCE RPERSQ 0.1 ;
END m2

VIA v1_default DEFAULT
  LAYER m1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER v1 ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER m2 ;
    RECT -0.125 -0.125 0.125 0.125 ;
END v1_default

LAYER m3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.8 0.7 ;
  WIDTH 0.35 ;
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.35 ;
  RESISTANCE RPERSQ 0.05 ;
END m3

END LIBRARY
