VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHARS "/" ;

MACRO case_narrow
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.500 BY 2.000 ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_narrow

MACRO case_wide
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.250 2.000 ;
END case_wide

END LIBRARY
