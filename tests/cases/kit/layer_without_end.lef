# V1 has lost its END line, so M2 reads as part of it
VERSION 5.8 ;

LAYER M1
  TYPE ROUTING ;
  WIDTH 0.018 ;
  RESISTANCE RPERSQ 0.9 ;
  CAPACITANCE CPERSQDIST 0.0002 ;
END M1

LAYER V1
  TYPE CUT ;
  WIDTH 0.018 ;

LAYER M2
  TYPE ROUTING ;
  WIDTH 0.024 ;
  RESISTANCE RPERSQ 0.6 ;
  CAPACITANCE CPERSQDIST 0.00015 ;
END M2

END LIBRARY
