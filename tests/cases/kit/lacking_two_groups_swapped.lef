# The layers of lacking_two_groups.lef with M2, which lacks WIDTH, ahead of M1 and M3
VERSION 5.8 ;

LAYER M2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.6 ;
  CAPACITANCE CPERSQDIST 0.00015 ;
END M2

LAYER M1
  TYPE ROUTING ;
  WIDTH 0.018 ;
  RESISTANCE RPERSQ 0.9 ;
END M1

LAYER M3
  TYPE ROUTING ;
  WIDTH 0.024 ;
  RESISTANCE RPERSQ 0.6 ;
END M3

END LIBRARY
