VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_metals
  CLASS BLOCK ;
  FOREIGN two_metals 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.000 BY 1.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.100 0.100 0.400 0.300 ;
    END
  END A
  PIN Z
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.500 0.600 1.900 0.900 ;
    END
  END Z
  OBS
    LAYER li1 ;
      RECT 0.200 0.500 0.700 0.700 ;
    LAYER met1 ;
      RECT 0.400 0.100 1.800 0.300 ;
      RECT 1.600 0.300 1.800 0.500 ;
  END
END two_metals

END LIBRARY
