VERSION 5.7 ;
MACRO whs_sync2r_1
  CLASS CORE ;
  FOREIGN whs_sync2r_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 5.440 ;
  SYMMETRY X Y ;
  SITE whs_dbl ;
END whs_sync2r_1
END LIBRARY
