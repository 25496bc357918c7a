VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npx_fa_ll
  CLASS BLOCK ;
  FOREIGN npx_fa_ll 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 18.9 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 17.31 3.94 18.795 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 10.79 5.86 18.795 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 15.88 2.5 18.795 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 17.055 4.9 18.795 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 10.29 5.38 18.795 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 10.29 4.42 18.795 ;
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
        RECT -0.19 0 0.19 18.9 ;
      LAYER Metal2 ;
        RECT -0.15 0 0.15 18.9 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.41 0 9.79 18.9 ;
      LAYER Metal2 ;
        RECT 9.45 0 9.75 18.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.76 0.145 3.505 0.355 ;
      RECT 0.915 0.555 8.315 0.765 ;
      RECT 0.19 1.065 1.175 1.275 ;
      RECT 2.615 1.065 9.41 1.275 ;
      RECT 0.915 1.575 8.315 1.785 ;
      RECT 1.76 1.985 6.385 2.195 ;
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
      RECT 1.76 6.145 3.505 6.355 ;
      RECT 0.915 6.555 8.315 6.765 ;
      RECT 0.19 7.065 1.175 7.275 ;
      RECT 2.615 7.065 9.41 7.275 ;
      RECT 0.915 7.575 8.315 7.785 ;
      RECT 1.76 7.985 6.385 8.195 ;
      RECT 2.255 8.395 4.945 8.605 ;
      RECT 2.485 8.805 4.475 9.015 ;
      RECT 5.125 8.805 7.115 9.015 ;
      RECT 2.485 9.315 4.475 9.525 ;
      RECT 5.125 9.315 7.115 9.525 ;
      POLYGON 4.695 9.46 4.695 9.57 4.655 9.57 4.655 9.78 4.695 9.78 4.695 9.89 4.905 9.89 4.905 9.78 4.945 9.78 4.945 9.57 4.905 9.57 4.905 9.46 ;
      RECT 2.485 9.825 4.475 10.035 ;
      RECT 5.125 9.825 7.115 10.035 ;
      RECT 3.695 10.33 4.465 10.54 ;
      RECT 5.135 10.33 5.905 10.54 ;
      RECT 1.96 10.83 5.905 11.04 ;
      RECT 0.775 11.24 6.865 11.45 ;
      RECT 0.19 11.75 1.715 11.96 ;
      RECT 2.635 11.75 9.41 11.96 ;
      RECT 0.775 12.26 6.295 12.47 ;
      RECT 1.96 12.67 6.865 12.88 ;
      RECT 1.775 13.17 2.545 13.38 ;
      RECT 2.735 13.17 4.945 13.38 ;
      RECT 1.96 13.67 3.505 13.88 ;
      RECT 0.775 14.08 6.295 14.29 ;
      RECT 0.19 14.59 1.715 14.8 ;
      RECT 2.635 14.59 9.41 14.8 ;
      RECT 0.775 15.1 6.295 15.31 ;
      RECT 1.96 15.51 6.385 15.72 ;
      RECT 2.255 15.92 4.945 16.13 ;
      RECT 2.485 16.33 4.475 16.54 ;
      RECT 5.125 16.33 7.115 16.54 ;
      RECT 2.485 16.84 4.475 17.05 ;
      RECT 5.125 16.84 7.115 17.05 ;
      POLYGON 4.695 16.985 4.695 17.095 4.655 17.095 4.655 17.305 4.695 17.305 4.695 17.415 4.905 17.415 4.905 17.305 4.945 17.305 4.945 17.095 4.905 17.095 4.905 16.985 ;
      RECT 2.485 17.35 4.475 17.56 ;
      RECT 5.125 17.35 7.115 17.56 ;
      RECT 3.695 17.76 6.865 17.97 ;
      RECT 2.735 18.17 5.905 18.38 ;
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
      RECT 3.74 3.785 3.94 10.58 ;
      RECT 5.66 3.785 5.86 10.58 ;
      RECT 6.62 8.765 6.82 11.49 ;
      RECT 2.78 8.765 2.98 12.51 ;
      RECT 1.82 5.105 2.02 13.42 ;
      RECT 4.7 3.53 4.9 13.42 ;
      RECT 2.3 8.355 2.5 14.33 ;
      RECT 2.78 13.13 2.98 15.35 ;
      RECT 3.26 13.63 3.46 17.09 ;
      RECT 6.14 15.47 6.34 17.09 ;
      RECT 6.62 12.63 6.82 18.01 ;
      RECT 2.78 16.29 2.98 18.42 ;
  END
END npx_fa_ll

END LIBRARY
