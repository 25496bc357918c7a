VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npx_fa_ll
  CLASS BLOCK ;
  FOREIGN npx_fa_ll 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 16.8 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 15.47 3.94 16.695 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 10.79 5.86 16.695 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 14.04 2.5 16.695 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 15.215 4.9 16.695 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 10.29 5.38 16.695 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 10.38 4.42 16.695 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.78 0.105 2.98 1.825 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 0.105 2.5 0.825 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.1 0.105 7.3 5.895 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.58 0.105 7.78 5.485 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.19 0 0.19 16.8 ;
      LAYER Metal2 ;
        RECT -0.15 0 0.15 16.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.41 0 9.79 16.8 ;
      LAYER Metal2 ;
        RECT 9.45 0 9.75 16.8 ;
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
      RECT 2.485 2.805 4.475 3.015 ;
      RECT 5.125 2.805 7.115 3.015 ;
      RECT 2.485 3.315 4.475 3.525 ;
      RECT 5.125 3.315 7.115 3.525 ;
      POLYGON 4.695 3.46 4.695 3.57 4.655 3.57 4.655 3.78 4.695 3.78 4.695 3.89 4.905 3.89 4.905 3.78 4.945 3.78 4.945 3.57 4.905 3.57 4.905 3.46 ;
      RECT 2.485 3.825 4.475 4.035 ;
      RECT 5.125 3.825 7.115 4.035 ;
      RECT 3.695 4.235 6.865 4.445 ;
      RECT 2.735 4.645 5.905 4.855 ;
      RECT 1.775 5.145 2.545 5.355 ;
      RECT 2.735 5.235 7.825 5.445 ;
      RECT 2.255 5.645 7.345 5.855 ;
      RECT 1.96 6.145 3.505 6.355 ;
      RECT 0.775 6.555 6.295 6.765 ;
      RECT 0.19 7.065 1.715 7.275 ;
      RECT 2.635 7.065 9.41 7.275 ;
      RECT 0.775 7.575 6.295 7.785 ;
      RECT 1.96 7.985 6.385 8.195 ;
      RECT 2.255 8.395 4.945 8.605 ;
      RECT 2.485 8.805 4.475 9.015 ;
      RECT 5.125 8.805 7.115 9.015 ;
      RECT 2.485 9.315 4.475 9.525 ;
      RECT 5.125 9.315 7.115 9.525 ;
      POLYGON 4.695 9.46 4.695 9.57 4.655 9.57 4.655 9.78 4.695 9.78 4.695 9.89 4.905 9.89 4.905 9.78 4.945 9.78 4.945 9.57 4.905 9.57 4.905 9.46 ;
      RECT 2.485 9.825 4.475 10.035 ;
      RECT 5.125 9.825 7.115 10.035 ;
      RECT 5.135 10.33 5.905 10.54 ;
      RECT 3.695 10.42 4.465 10.63 ;
      RECT 2.735 10.83 5.905 11.04 ;
      RECT 1.775 11.33 2.545 11.54 ;
      RECT 2.735 11.33 4.945 11.54 ;
      RECT 1.96 11.83 3.505 12.04 ;
      RECT 0.775 12.24 6.295 12.45 ;
      RECT 0.19 12.75 1.715 12.96 ;
      RECT 2.635 12.75 9.41 12.96 ;
      RECT 0.775 13.26 6.295 13.47 ;
      RECT 1.96 13.67 6.385 13.88 ;
      RECT 2.255 14.08 4.945 14.29 ;
      RECT 2.485 14.49 4.475 14.7 ;
      RECT 5.125 14.49 7.115 14.7 ;
      RECT 2.485 15 4.475 15.21 ;
      RECT 5.125 15 7.115 15.21 ;
      POLYGON 4.695 15.145 4.695 15.255 4.655 15.255 4.655 15.465 4.695 15.465 4.695 15.575 4.905 15.575 4.905 15.465 4.945 15.465 4.945 15.255 4.905 15.255 4.905 15.145 ;
      RECT 2.485 15.51 4.475 15.72 ;
      RECT 5.125 15.51 7.115 15.72 ;
      RECT 3.695 15.92 6.865 16.13 ;
      RECT 2.735 16.33 5.905 16.54 ;
    LAYER Metal2 ;
      RECT 3.26 0.105 3.46 3.565 ;
      RECT 6.14 1.945 6.34 3.565 ;
      RECT 6.62 2.765 6.82 4.485 ;
      RECT 2.78 2.765 2.98 4.895 ;
      RECT 2.3 2.355 2.5 5.395 ;
      RECT 2.3 5.605 2.5 6.805 ;
      RECT 2.78 5.195 2.98 7.825 ;
      RECT 3.26 6.105 3.46 9.565 ;
      RECT 6.14 7.945 6.34 9.565 ;
      RECT 5.66 3.785 5.86 10.58 ;
      RECT 3.74 3.785 3.94 10.67 ;
      RECT 2.78 8.765 2.98 11.08 ;
      RECT 1.82 5.105 2.02 11.58 ;
      RECT 4.7 3.53 4.9 11.58 ;
      RECT 2.3 8.355 2.5 12.49 ;
      RECT 2.78 11.29 2.98 13.51 ;
      RECT 3.26 11.79 3.46 15.25 ;
      RECT 6.14 13.63 6.34 15.25 ;
      RECT 6.62 8.765 6.82 16.17 ;
      RECT 2.78 14.45 2.98 16.58 ;
  END
END npx_fa_ll

END LIBRARY
