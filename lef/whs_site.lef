VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE whs_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END whs_dbl

END LIBRARY
