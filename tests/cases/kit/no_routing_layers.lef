# Cut and masterslice layers only
VERSION 5.8 ;

LAYER Poly
  TYPE MASTERSLICE ;
END Poly

LAYER V1
  TYPE CUT ;
  WIDTH 0.018 ;
  RESISTANCE 10.0 ;
END V1

END LIBRARY
