VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npx_or2
  CLASS BLOCK ;
  FOREIGN npx_or2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 4.2 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 3.375 3.94 4.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 3.375 5.86 4.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 2.345 2.5 4.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 3.375 4.9 4.095 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.78 0.105 2.98 1.815 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 0.105 2.5 0.825 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.19 0 0.19 4.2 ;
      LAYER Metal2 ;
        RECT -0.15 0 0.15 4.2 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.41 0 9.79 4.2 ;
      LAYER Metal2 ;
        RECT 9.45 0 9.75 4.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.56 0.135 3.505 0.345 ;
      RECT 0.715 0.545 4.395 0.755 ;
      RECT 0.19 1.055 0.975 1.265 ;
      RECT 2.435 1.055 9.41 1.265 ;
      RECT 0.715 1.565 4.395 1.775 ;
      RECT 1.56 1.975 6.385 2.185 ;
      RECT 2.255 2.385 4.945 2.595 ;
      RECT 0.19 2.795 4.465 3.005 ;
      RECT 5.135 2.795 9.41 3.005 ;
      RECT 3.215 3.305 4.465 3.515 ;
      RECT 5.135 3.305 6.385 3.515 ;
      POLYGON 4.695 3.45 4.695 3.56 4.655 3.56 4.655 3.77 4.695 3.77 4.695 3.88 4.905 3.88 4.905 3.77 4.945 3.77 4.945 3.56 4.905 3.56 4.905 3.45 ;
      RECT 3.695 3.815 4.465 4.025 ;
      RECT 5.135 3.815 5.905 4.025 ;
    LAYER Metal2 ;
      RECT 3.26 0.095 3.46 3.555 ;
      RECT 6.14 1.935 6.34 3.555 ;
  END
END npx_or2

END LIBRARY
