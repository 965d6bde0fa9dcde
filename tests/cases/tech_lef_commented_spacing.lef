VERSION 5.7 ;

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.14 ;                        # Met2 1
  # SPACING  0.50 ;
  # SPACING  0.28 RANGE 3.001 100 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  THICKNESS 0.35 ;
END met2

END LIBRARY
