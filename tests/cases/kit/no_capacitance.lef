# M2 carries RESISTANCE RPERSQ but no CAPACITANCE CPERSQDIST
VERSION 5.8 ;

LAYER M1
  TYPE ROUTING ;
  WIDTH 0.018 ;
  RESISTANCE RPERSQ 0.9 ;
  CAPACITANCE CPERSQDIST 0.0002 ;
END M1

LAYER M2
  TYPE ROUTING ;
  WIDTH 0.024 ;
  RESISTANCE RPERSQ 0.6 ;
END M2

END LIBRARY
