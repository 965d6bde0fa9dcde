VERSION 5.7 ;

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  # WIDTH 0.14 ;
  SPACING 0.14 ;
END met2

END LIBRARY
