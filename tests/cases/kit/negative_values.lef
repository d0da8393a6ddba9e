# M1 has a negative RPERSQ, M2 a negative EDGECAPACITANCE, and M3 zero values, which are read
VERSION 5.8 ;

LAYER M1
  TYPE ROUTING ;
  WIDTH 0.018 ;
  RESISTANCE RPERSQ -0.9 ;
  CAPACITANCE CPERSQDIST 0.0002 ;
END M1

LAYER M2
  TYPE ROUTING ;
  WIDTH 0.024 ;
  RESISTANCE RPERSQ 0.6 ;
  CAPACITANCE CPERSQDIST 0.00015 ;
  EDGECAPACITANCE -1e-9 ;
END M2

LAYER M3
  TYPE ROUTING ;
  WIDTH 0.024 ;
  RESISTANCE RPERSQ 0 ;
  CAPACITANCE CPERSQDIST 0 ;
  EDGECAPACITANCE 0 ;
END M3

END LIBRARY
