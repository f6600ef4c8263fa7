VERSION 5.7 ;
MACRO small_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END small_cell
MACRO no_size
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END no_size
MACRO bad_size
  SIZE 0.460 BY wide ;
END bad_size
MACRO open_macro
  CLASS CORE ;
END LIBRARY
