VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npx_cmp42
  CLASS BLOCK ;
  FOREIGN npx_cmp42 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 37.8 ;
  SYMMETRY X Y ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 36.335 3.94 37.695 ;
    END
  END X1
  PIN X1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 29.815 5.86 37.695 ;
    END
  END X1_N
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 34.905 2.5 37.695 ;
    END
  END X2
  PIN X2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 36.08 4.9 37.695 ;
    END
  END X2_N
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 29.315 5.38 37.695 ;
    END
  END X3
  PIN X3_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 29.315 4.42 37.695 ;
    END
  END X3_N
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.1 18.22 7.3 37.695 ;
    END
  END X4
  PIN X4_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.58 18.63 7.78 37.695 ;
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
        RECT 4.22 0.105 4.42 24.92 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 0.105 5.38 24.51 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.19 0 0.19 37.8 ;
      LAYER Metal2 ;
        RECT -0.15 0 0.15 37.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.41 0 9.79 37.8 ;
      LAYER Metal2 ;
        RECT 9.45 0 9.75 37.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.255 18.67 4.945 18.88 ;
      RECT 5.615 18.67 7.825 18.88 ;
      RECT 1.76 19.17 3.505 19.38 ;
      RECT 0.915 19.58 8.315 19.79 ;
      RECT 0.19 20.09 1.175 20.3 ;
      RECT 2.615 20.09 9.41 20.3 ;
      RECT 0.915 20.6 8.315 20.81 ;
      RECT 1.76 21.01 6.385 21.22 ;
      RECT 2.255 21.42 4.945 21.63 ;
      RECT 2.485 21.83 4.475 22.04 ;
      RECT 5.125 21.83 7.115 22.04 ;
      RECT 2.485 22.34 4.475 22.55 ;
      RECT 5.125 22.34 7.115 22.55 ;
      POLYGON 4.695 22.485 4.695 22.595 4.655 22.595 4.655 22.805 4.695 22.805 4.695 22.915 4.905 22.915 4.905 22.805 4.945 22.805 4.945 22.595 4.905 22.595 4.905 22.485 ;
      RECT 2.485 22.85 4.475 23.06 ;
      RECT 5.125 22.85 7.115 23.06 ;
      RECT 3.695 23.26 6.865 23.47 ;
      RECT 2.735 23.67 5.905 23.88 ;
      RECT 1.775 24.17 2.545 24.38 ;
      RECT 2.735 24.26 5.425 24.47 ;
      RECT 2.255 24.67 4.465 24.88 ;
      RECT 1.76 25.17 3.505 25.38 ;
      RECT 0.915 25.58 8.315 25.79 ;
      RECT 0.19 26.09 1.175 26.3 ;
      RECT 2.615 26.09 9.41 26.3 ;
      RECT 0.915 26.6 8.315 26.81 ;
      RECT 1.76 27.01 6.385 27.22 ;
      RECT 2.255 27.42 4.945 27.63 ;
      RECT 2.485 27.83 4.475 28.04 ;
      RECT 5.125 27.83 7.115 28.04 ;
      RECT 2.485 28.34 4.475 28.55 ;
      RECT 5.125 28.34 7.115 28.55 ;
      POLYGON 4.695 28.485 4.695 28.595 4.655 28.595 4.655 28.805 4.695 28.805 4.695 28.915 4.905 28.915 4.905 28.805 4.945 28.805 4.945 28.595 4.905 28.595 4.905 28.485 ;
      RECT 2.485 28.85 4.475 29.06 ;
      RECT 5.125 28.85 7.115 29.06 ;
      RECT 3.695 29.355 4.465 29.565 ;
      RECT 5.135 29.355 5.905 29.565 ;
      RECT 1.96 29.855 5.905 30.065 ;
      RECT 0.775 30.265 6.865 30.475 ;
      RECT 0.19 30.775 1.715 30.985 ;
      RECT 2.635 30.775 9.41 30.985 ;
      RECT 0.775 31.285 6.295 31.495 ;
      RECT 1.96 31.695 6.865 31.905 ;
      RECT 1.775 32.195 2.545 32.405 ;
      RECT 2.735 32.195 4.945 32.405 ;
      RECT 1.96 32.695 3.505 32.905 ;
      RECT 0.775 33.105 6.295 33.315 ;
      RECT 0.19 33.615 1.715 33.825 ;
      RECT 2.635 33.615 9.41 33.825 ;
      RECT 0.775 34.125 6.295 34.335 ;
      RECT 1.96 34.535 6.385 34.745 ;
      RECT 2.255 34.945 4.945 35.155 ;
      RECT 2.485 35.355 4.475 35.565 ;
      RECT 5.125 35.355 7.115 35.565 ;
      RECT 2.485 35.865 4.475 36.075 ;
      RECT 5.125 35.865 7.115 36.075 ;
      POLYGON 4.695 36.01 4.695 36.12 4.655 36.12 4.655 36.33 4.695 36.33 4.695 36.44 4.905 36.44 4.905 36.33 4.945 36.33 4.945 36.12 4.905 36.12 4.905 36.01 ;
      RECT 2.485 36.375 4.475 36.585 ;
      RECT 5.125 36.375 7.115 36.585 ;
      RECT 3.695 36.785 6.865 36.995 ;
      RECT 2.735 37.195 5.905 37.405 ;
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
      RECT 1.96 10.33 5.905 10.54 ;
      RECT 0.775 10.74 6.865 10.95 ;
      RECT 0.19 11.25 1.715 11.46 ;
      RECT 2.635 11.25 9.41 11.46 ;
      RECT 0.775 11.76 6.295 11.97 ;
      RECT 1.96 12.17 6.865 12.38 ;
      RECT 1.775 12.67 2.545 12.88 ;
      RECT 2.735 12.67 4.945 12.88 ;
      RECT 1.96 13.17 3.505 13.38 ;
      RECT 0.775 13.58 6.295 13.79 ;
      RECT 0.19 14.09 1.715 14.3 ;
      RECT 2.635 14.09 9.41 14.3 ;
      RECT 0.775 14.6 6.295 14.81 ;
      RECT 1.96 15.01 6.385 15.22 ;
      RECT 2.255 15.42 4.945 15.63 ;
      RECT 2.485 15.83 4.475 16.04 ;
      RECT 5.125 15.83 7.115 16.04 ;
      RECT 2.485 16.34 4.475 16.55 ;
      RECT 5.125 16.34 7.115 16.55 ;
      POLYGON 4.695 16.485 4.695 16.595 4.655 16.595 4.655 16.805 4.695 16.805 4.695 16.915 4.905 16.915 4.905 16.805 4.945 16.805 4.945 16.595 4.905 16.595 4.905 16.485 ;
      RECT 2.485 16.85 4.475 17.06 ;
      RECT 5.125 16.85 7.115 17.06 ;
      RECT 3.695 17.26 6.865 17.47 ;
      RECT 2.735 17.67 5.905 17.88 ;
      RECT 2.255 18.17 3.025 18.38 ;
      RECT 3.695 18.26 7.345 18.47 ;
      RECT 1.76 0.145 3.505 0.355 ;
      RECT 0.915 0.555 8.315 0.765 ;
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
      RECT 6.62 8.765 6.82 10.99 ;
      RECT 2.78 8.765 2.98 12.01 ;
      RECT 1.82 5.105 2.02 12.92 ;
      RECT 4.7 3.53 4.9 12.92 ;
      RECT 2.3 8.355 2.5 13.83 ;
      RECT 2.78 12.63 2.98 14.85 ;
      RECT 3.26 13.13 3.46 16.59 ;
      RECT 6.14 14.97 6.34 16.59 ;
      RECT 6.62 12.13 6.82 17.51 ;
      RECT 2.78 15.79 2.98 17.92 ;
      RECT 2.3 15.38 2.5 18.42 ;
      RECT 3.74 16.81 3.94 18.51 ;
      RECT 4.7 16.555 4.9 18.92 ;
      RECT 5.66 10.29 5.86 18.92 ;
      RECT 2.3 18.63 2.5 19.83 ;
      RECT 2.78 18.13 2.98 20.85 ;
      RECT 3.26 19.13 3.46 22.59 ;
      RECT 6.14 20.97 6.34 22.59 ;
      RECT 6.62 21.79 6.82 23.51 ;
      RECT 2.78 21.79 2.98 23.92 ;
      RECT 2.3 21.38 2.5 24.42 ;
      RECT 2.3 24.63 2.5 25.83 ;
      RECT 2.78 24.22 2.98 26.85 ;
      RECT 3.26 25.13 3.46 28.59 ;
      RECT 6.14 26.97 6.34 28.59 ;
      RECT 3.74 22.81 3.94 29.605 ;
      RECT 5.66 22.81 5.86 29.605 ;
      RECT 6.62 27.79 6.82 30.515 ;
      RECT 2.78 27.79 2.98 31.535 ;
      RECT 1.82 24.13 2.02 32.445 ;
      RECT 4.7 22.555 4.9 32.445 ;
      RECT 2.3 27.38 2.5 33.355 ;
      RECT 2.78 32.155 2.98 34.375 ;
      RECT 3.26 32.655 3.46 36.115 ;
      RECT 6.14 34.495 6.34 36.115 ;
      RECT 6.62 31.655 6.82 37.035 ;
      RECT 2.78 35.315 2.98 37.445 ;
  END
END npx_cmp42

END LIBRARY
