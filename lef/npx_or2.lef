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
        RECT 2.3 2.355 2.5 4.095 ;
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
        RECT 2.78 0.105 2.98 1.825 ;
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
      RECT 1.96 0.145 3.505 0.355 ;
      RECT 0.775 0.555 6.295 0.765 ;
      RECT 0.19 1.065 1.715 1.275 ;
      RECT 2.635 1.065 9.41 1.275 ;
      RECT 0.775 1.575 6.295 1.785 ;
      RECT 1.96 1.985 6.385 2.195 ;
      RECT 2.255 2.395 4.945 2.605 ;
      RECT 0.19 2.805 4.475 3.015 ;
      RECT 5.125 2.805 9.41 3.015 ;
      RECT 2.485 3.315 4.475 3.525 ;
      RECT 5.125 3.315 7.115 3.525 ;
      POLYGON 4.695 3.46 4.695 3.57 4.655 3.57 4.655 3.78 4.695 3.78 4.695 3.89 4.905 3.89 4.905 3.78 4.945 3.78 4.945 3.57 4.905 3.57 4.905 3.46 ;
      RECT 2.485 3.825 4.475 4.035 ;
      RECT 5.125 3.825 7.115 4.035 ;
    LAYER Metal2 ;
      RECT 3.26 0.105 3.46 3.565 ;
      RECT 6.14 1.945 6.34 3.565 ;
  END
END npx_or2

END LIBRARY
