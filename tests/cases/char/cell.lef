VERSION 5.7 ;
MACRO other_cell
  SIZE 9.000 BY 2.720 ;
END other_cell
MACRO two_gates
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END two_gates
MACRO no_size
  CLASS CORE ;
END no_size
END LIBRARY
