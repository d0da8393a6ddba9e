# M1 has a letter in its RPERSQ, M2 a second exponent in its EDGECAPACITANCE and M3 a zero WIDTH
VERSION 5.8 ;

LAYER M1
  TYPE ROUTING ;
  WIDTH 0.018 ;
  RESISTANCE RPERSQ 0.9x ;
  CAPACITANCE CPERSQDIST 0.0002 ;
END M1

LAYER M2
  TYPE ROUTING ;
  WIDTH 0.024 ;
  RESISTANCE RPERSQ 0.6 ;
  CAPACITANCE CPERSQDIST 0.00015 ;
  EDGECAPACITANCE 5e-5e ;
END M2

LAYER M3
  TYPE ROUTING ;
  WIDTH 0 ;
  RESISTANCE RPERSQ 0.6 ;
  CAPACITANCE CPERSQDIST 0.00015 ;
END M3

END LIBRARY
