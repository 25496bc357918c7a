VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npx_cmp42
  CLASS BLOCK ;
  FOREIGN npx_cmp42 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 34.02 ;
  SYMMETRY X Y ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 32.655 3.94 33.915 ;
    END
  END X1
  PIN X1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 27.975 5.86 33.915 ;
    END
  END X1_N
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 31.225 2.5 33.915 ;
    END
  END X2
  PIN X2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 32.4 4.9 33.915 ;
    END
  END X2_N
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 27.475 5.38 33.915 ;
    END
  END X3
  PIN X3_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 27.565 4.42 33.915 ;
    END
  END X3_N
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.1 16.38 7.3 33.915 ;
    END
  END X4
  PIN X4_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.58 16.79 7.78 33.915 ;
    END
  END X4_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 0.105 5.86 10.075 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 0.105 3.94 10.075 ;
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
  PIN C
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.1 0.105 7.3 5.895 ;
    END
  END C
  PIN C_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.58 0.105 7.78 5.485 ;
    END
  END C_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 0.105 4.42 23.08 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 0.105 5.38 22.67 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.19 0 0.19 34.02 ;
      LAYER Metal2 ;
        RECT -0.15 0 0.15 34.02 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.41 0 9.79 34.02 ;
      LAYER Metal2 ;
        RECT 9.45 0 9.75 34.02 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 0.555 6.295 0.765 ;
      RECT 2.635 1.065 9.41 1.275 ;
      RECT 0.775 1.575 6.295 1.785 ;
      RECT 1.96 1.985 6.385 2.195 ;
      RECT 2.255 2.395 4.945 2.605 ;
      POLYGON 4.695 3.46 4.695 3.57 4.655 3.57 4.655 3.78 4.695 3.78 4.695 3.89 4.905 3.89 4.905 3.78 4.945 3.78 4.945 3.57 4.905 3.57 4.905 3.46 ;
      RECT 3.695 4.235 6.865 4.445 ;
      RECT 2.735 4.645 5.905 4.855 ;
      RECT 2.735 5.235 7.825 5.445 ;
      RECT 2.255 5.645 7.345 5.855 ;
      RECT 0.775 6.555 6.295 6.765 ;
      RECT 2.635 7.065 9.41 7.275 ;
      RECT 0.775 7.575 6.295 7.785 ;
      RECT 1.96 7.985 6.385 8.195 ;
      RECT 2.255 8.395 4.945 8.605 ;
      POLYGON 4.695 9.46 4.695 9.57 4.655 9.57 4.655 9.78 4.695 9.78 4.695 9.89 4.905 9.89 4.905 9.78 4.945 9.78 4.945 9.57 4.905 9.57 4.905 9.46 ;
      RECT 2.735 10.33 5.905 10.54 ;
      RECT 2.735 10.83 4.945 11.04 ;
      RECT 0.775 11.74 6.295 11.95 ;
      RECT 2.635 12.25 9.41 12.46 ;
      RECT 0.775 12.76 6.295 12.97 ;
      RECT 1.96 13.17 6.385 13.38 ;
      RECT 2.255 13.58 4.945 13.79 ;
      POLYGON 4.695 14.645 4.695 14.755 4.655 14.755 4.655 14.965 4.695 14.965 4.695 15.075 4.905 15.075 4.905 14.965 4.945 14.965 4.945 14.755 4.905 14.755 4.905 14.645 ;
      RECT 3.695 15.42 6.865 15.63 ;
      RECT 2.735 15.83 5.905 16.04 ;
      RECT 3.695 16.42 7.345 16.63 ;
      RECT 2.255 16.83 4.945 17.04 ;
      RECT 5.615 16.83 7.825 17.04 ;
      RECT 0.775 17.74 6.295 17.95 ;
      RECT 2.635 18.25 9.41 18.46 ;
      RECT 0.775 18.76 6.295 18.97 ;
      RECT 1.96 19.17 6.385 19.38 ;
      RECT 2.255 19.58 4.945 19.79 ;
      POLYGON 4.695 20.645 4.695 20.755 4.655 20.755 4.655 20.965 4.695 20.965 4.695 21.075 4.905 21.075 4.905 20.965 4.945 20.965 4.945 20.755 4.905 20.755 4.905 20.645 ;
      RECT 3.695 21.42 6.865 21.63 ;
      RECT 2.735 21.83 5.905 22.04 ;
      RECT 2.735 22.42 5.425 22.63 ;
      RECT 0.775 23.74 6.295 23.95 ;
      RECT 2.635 24.25 9.41 24.46 ;
      RECT 0.775 24.76 6.295 24.97 ;
      RECT 1.96 25.17 6.385 25.38 ;
      RECT 2.255 25.58 4.945 25.79 ;
      POLYGON 4.695 26.645 4.695 26.755 4.655 26.755 4.655 26.965 4.695 26.965 4.695 27.075 4.905 27.075 4.905 26.965 4.945 26.965 4.945 26.755 4.905 26.755 4.905 26.645 ;
      RECT 2.735 28.015 5.905 28.225 ;
      RECT 2.735 28.515 4.945 28.725 ;
      RECT 0.775 29.425 6.295 29.635 ;
      RECT 2.635 29.935 9.41 30.145 ;
      RECT 0.775 30.445 6.295 30.655 ;
      RECT 1.96 30.855 6.385 31.065 ;
      RECT 2.255 31.265 4.945 31.475 ;
      POLYGON 4.695 32.33 4.695 32.44 4.655 32.44 4.655 32.65 4.695 32.65 4.695 32.76 4.905 32.76 4.905 32.65 4.945 32.65 4.945 32.44 4.905 32.44 4.905 32.33 ;
      RECT 3.695 33.105 6.865 33.315 ;
      RECT 2.735 33.515 5.905 33.725 ;
      RECT 5.125 26.5 7.115 26.71 ;
      RECT 5.125 21.01 7.115 21.22 ;
      RECT 5.125 27.01 7.115 27.22 ;
      RECT 5.135 27.515 5.905 27.725 ;
      RECT 5.125 31.675 7.115 31.885 ;
      RECT 5.125 32.185 7.115 32.395 ;
      RECT 5.125 20.5 7.115 20.71 ;
      RECT 5.125 32.695 7.115 32.905 ;
      RECT 5.125 19.99 7.115 20.2 ;
      RECT 5.125 25.99 7.115 26.2 ;
      RECT 1.96 17.33 3.505 17.54 ;
      RECT 1.775 28.515 2.545 28.725 ;
      RECT 2.485 20.5 4.475 20.71 ;
      RECT 1.96 29.015 3.505 29.225 ;
      RECT 0.19 18.25 1.715 18.46 ;
      RECT 0.19 29.935 1.715 30.145 ;
      RECT 1.775 22.33 2.545 22.54 ;
      RECT 2.485 25.99 4.475 26.2 ;
      RECT 2.485 19.99 4.475 20.2 ;
      RECT 2.485 26.5 4.475 26.71 ;
      RECT 2.485 31.675 4.475 31.885 ;
      RECT 2.255 22.83 4.465 23.04 ;
      RECT 2.485 32.185 4.475 32.395 ;
      RECT 1.96 23.33 3.505 23.54 ;
      RECT 2.485 27.01 4.475 27.22 ;
      RECT 2.485 32.695 4.475 32.905 ;
      RECT 2.485 21.01 4.475 21.22 ;
      RECT 0.19 24.25 1.715 24.46 ;
      RECT 3.695 27.605 4.465 27.815 ;
      RECT 2.485 3.825 4.475 4.035 ;
      RECT 1.96 11.33 3.505 11.54 ;
      RECT 0.19 7.065 1.715 7.275 ;
      RECT 0.19 12.25 1.715 12.46 ;
      RECT 0.19 1.065 1.715 1.275 ;
      RECT 2.485 2.805 4.475 3.015 ;
      RECT 1.775 5.145 2.545 5.355 ;
      RECT 2.485 3.315 4.475 3.525 ;
      RECT 2.485 13.99 4.475 14.2 ;
      RECT 2.485 14.5 4.475 14.71 ;
      RECT 2.485 8.805 4.475 9.015 ;
      RECT 2.485 15.01 4.475 15.22 ;
      RECT 2.485 9.315 4.475 9.525 ;
      RECT 1.96 0.145 3.505 0.355 ;
      RECT 2.255 16.33 3.025 16.54 ;
      RECT 2.485 9.825 4.475 10.035 ;
      RECT 1.96 6.145 3.505 6.355 ;
      RECT 1.775 10.83 2.545 11.04 ;
      RECT 5.125 8.805 7.115 9.015 ;
      RECT 5.125 3.315 7.115 3.525 ;
      RECT 5.125 15.01 7.115 15.22 ;
      RECT 5.125 9.315 7.115 9.525 ;
      RECT 5.125 3.825 7.115 4.035 ;
      RECT 5.125 2.805 7.115 3.015 ;
      RECT 5.125 13.99 7.115 14.2 ;
      RECT 5.125 9.825 7.115 10.035 ;
      RECT 5.125 14.5 7.115 14.71 ;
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
      RECT 2.78 8.765 2.98 10.58 ;
      RECT 1.82 5.105 2.02 11.08 ;
      RECT 4.7 3.53 4.9 11.08 ;
      RECT 2.3 8.355 2.5 11.99 ;
      RECT 2.78 10.79 2.98 13.01 ;
      RECT 3.26 11.29 3.46 14.75 ;
      RECT 6.14 13.13 6.34 14.75 ;
      RECT 6.62 8.765 6.82 15.67 ;
      RECT 2.78 13.95 2.98 16.08 ;
      RECT 2.3 13.54 2.5 16.58 ;
      RECT 3.74 14.97 3.94 16.67 ;
      RECT 4.7 14.715 4.9 17.08 ;
      RECT 5.66 10.29 5.86 17.08 ;
      RECT 2.3 16.79 2.5 17.99 ;
      RECT 2.78 16.29 2.98 19.01 ;
      RECT 3.26 17.29 3.46 20.75 ;
      RECT 6.14 19.13 6.34 20.75 ;
      RECT 6.62 19.95 6.82 21.67 ;
      RECT 2.78 19.95 2.98 22.08 ;
      RECT 2.3 19.54 2.5 22.58 ;
      RECT 2.3 22.79 2.5 23.99 ;
      RECT 2.78 22.38 2.98 25.01 ;
      RECT 3.26 23.29 3.46 26.75 ;
      RECT 6.14 25.13 6.34 26.75 ;
      RECT 5.66 20.97 5.86 27.765 ;
      RECT 3.74 20.97 3.94 27.855 ;
      RECT 2.78 25.95 2.98 28.265 ;
      RECT 1.82 22.29 2.02 28.765 ;
      RECT 4.7 20.715 4.9 28.765 ;
      RECT 2.3 25.54 2.5 29.675 ;
      RECT 2.78 28.475 2.98 30.695 ;
      RECT 3.26 28.975 3.46 32.435 ;
      RECT 6.14 30.815 6.34 32.435 ;
      RECT 6.62 25.95 6.82 33.355 ;
      RECT 2.78 31.635 2.98 33.765 ;
  END
END npx_cmp42

END LIBRARY
