# Test case: lef/weft_pdice_lat_1.lef as committed at 393c656, whose Metal2 obstruction stops 0.12 um and 0.485 um short of the cell edges
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO weft_pdice_lat_1
  # Metal2 obstruction channels: none
  # Metal2 obstruction landing Q 71.53 0.355 71.995 1.175
  # Metal2 obstruction landing Q 71.53 2.195 71.995 3.425
  # Metal2 obstruction landing D 0.585 0.555 1.275 2.09
  # Metal2 obstruction landing CK 1.905 0.555 2.595 2.09
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN weft_pdice_lat_1 0 0 ;
  SIZE 72.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 71.77 0.42 71.98 3.36 ;
        RECT 71.745 1.13 71.77 1.42 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.32 0.705 1.58 ;
        RECT 0.705 1.35 0.825 1.58 ;
        RECT 0.825 1.35 1.035 1.85 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.39 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 1.32 2.03 1.58 ;
        RECT 2.03 1.35 2.145 1.58 ;
        RECT 2.145 1.35 2.355 1.85 ;
    END
  END CK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.49 2.12 3.65 3.56 ;
        RECT 4.81 2.12 4.97 3.56 ;
        RECT 15.13 2.12 15.29 3.56 ;
        RECT 17.205 2.185 17.365 3.56 ;
        RECT 19.585 2.185 19.745 3.56 ;
        RECT 28.685 2.185 28.845 3.56 ;
        RECT 31.065 2.185 31.225 3.56 ;
        RECT 35.965 2.185 36.125 3.56 ;
        RECT 38.345 2.185 38.505 3.56 ;
        RECT 47.445 2.185 47.605 3.56 ;
        RECT 49.825 2.185 49.985 3.56 ;
        RECT 57.455 2.185 57.615 3.56 ;
        RECT 59.835 2.185 59.995 3.56 ;
        RECT 6.73 2.195 6.89 3.56 ;
        RECT 7.75 2.195 7.91 3.56 ;
        RECT 8.77 2.195 8.93 3.56 ;
        RECT 9.79 2.195 9.95 3.56 ;
        RECT 10.81 2.195 10.97 3.56 ;
        RECT 11.83 2.195 11.99 3.56 ;
        RECT 12.85 2.195 13.01 3.56 ;
        RECT 13.87 2.195 14.03 3.56 ;
        RECT 2.17 2.32 2.33 3.56 ;
        RECT 42.64 2.42 42.8 3.56 ;
        RECT 0.85 2.48 1.01 3.56 ;
        RECT 23.88 2.87 24.04 3.56 ;
        RECT 52.65 2.87 52.81 3.56 ;
        RECT 62.66 2.87 62.82 3.56 ;
        RECT 71.145 3.02 71.305 3.56 ;
        RECT 0 3.56 72.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 72.48 0.22 ;
        RECT 0.85 0.22 1.01 0.86 ;
        RECT 2.17 0.22 2.33 0.86 ;
        RECT 3.49 0.22 3.65 0.91 ;
        RECT 4.81 0.22 4.97 0.91 ;
        RECT 6.73 0.22 6.89 0.89 ;
        RECT 7.75 0.22 7.91 0.89 ;
        RECT 8.77 0.22 8.93 0.89 ;
        RECT 9.79 0.22 9.95 0.89 ;
        RECT 10.81 0.22 10.97 0.89 ;
        RECT 11.83 0.22 11.99 0.89 ;
        RECT 12.85 0.22 13.01 0.89 ;
        RECT 13.87 0.22 14.03 0.89 ;
        RECT 15.13 0.22 15.29 0.86 ;
        RECT 17.205 0.22 17.365 0.835 ;
        RECT 19.585 0.22 19.745 0.835 ;
        RECT 23.88 0.22 24.04 0.76 ;
        RECT 28.685 0.22 28.845 0.835 ;
        RECT 31.065 0.22 31.225 0.835 ;
        RECT 35.965 0.22 36.125 0.835 ;
        RECT 38.345 0.22 38.505 0.835 ;
        RECT 42.64 0.22 42.8 0.835 ;
        RECT 47.445 0.22 47.605 0.835 ;
        RECT 49.825 0.22 49.985 0.835 ;
        RECT 52.65 0.22 52.81 0.76 ;
        RECT 57.455 0.22 57.615 0.835 ;
        RECT 59.835 0.22 59.995 0.835 ;
        RECT 62.66 0.22 62.82 0.76 ;
        RECT 71.145 0.22 71.305 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.615 0.44 15.825 0.745 ;
      RECT 32.605 0.44 32.815 0.745 ;
      RECT 34.375 0.44 34.585 0.745 ;
      RECT 51.335 0.455 51.605 0.745 ;
      RECT 51.845 0.455 52.115 0.745 ;
      RECT 61.345 0.455 61.615 0.745 ;
      RECT 61.855 0.455 62.125 0.745 ;
      RECT 68.045 0.455 68.315 0.745 ;
      RECT 33.115 0.46 33.325 0.845 ;
      RECT 33.865 0.46 34.075 0.845 ;
      RECT 24.39 0.5 24.55 0.72 ;
      RECT 53.16 0.5 53.32 3.13 ;
      RECT 63.17 0.5 63.33 1.54 ;
      RECT 68.85 0.5 69.01 1.13 ;
      RECT 16.39 0.575 16.55 1.54 ;
      RECT 18.02 0.575 18.18 0.72 ;
      RECT 18.77 0.575 18.93 0.93 ;
      RECT 20.4 0.575 20.56 1.13 ;
      RECT 21.195 0.575 21.355 1.95 ;
      RECT 21.99 0.575 22.15 1.13 ;
      RECT 22.56 0.575 22.72 1.95 ;
      RECT 23.13 0.575 23.29 1.13 ;
      RECT 25.14 0.575 25.3 2.36 ;
      RECT 25.935 0.575 26.095 1.95 ;
      RECT 26.73 0.575 26.89 2.36 ;
      RECT 27.3 0.575 27.46 1.95 ;
      RECT 27.87 0.575 28.03 2.36 ;
      RECT 29.5 0.575 29.66 2.36 ;
      RECT 30.25 0.575 30.41 3.28 ;
      RECT 31.88 0.575 32.04 1.54 ;
      RECT 35.15 0.575 35.31 3.28 ;
      RECT 36.78 0.575 36.94 3.28 ;
      RECT 37.53 0.575 37.69 3.28 ;
      RECT 39.16 0.575 39.32 1.54 ;
      RECT 39.955 0.575 40.115 1.95 ;
      RECT 40.75 0.575 40.91 1.54 ;
      RECT 41.32 0.575 41.48 1.95 ;
      RECT 41.89 0.575 42.05 1.54 ;
      RECT 43.15 0.575 43.31 1.13 ;
      RECT 43.9 0.575 44.06 2.36 ;
      RECT 44.695 0.575 44.855 1.95 ;
      RECT 45.49 0.575 45.65 2.36 ;
      RECT 46.06 0.575 46.22 1.95 ;
      RECT 46.63 0.575 46.79 2.36 ;
      RECT 48.26 0.575 48.42 3.28 ;
      RECT 49.01 0.575 49.17 3.28 ;
      RECT 50.64 0.575 50.8 0.72 ;
      RECT 53.91 0.575 54.07 0.72 ;
      RECT 54.705 0.575 54.865 1.95 ;
      RECT 55.5 0.575 55.66 0.72 ;
      RECT 56.07 0.575 56.23 1.95 ;
      RECT 56.64 0.575 56.8 3.28 ;
      RECT 58.27 0.575 58.43 1.54 ;
      RECT 59.02 0.575 59.18 3.28 ;
      RECT 60.65 0.575 60.81 1.055 ;
      RECT 63.92 0.575 64.08 0.72 ;
      RECT 64.715 0.575 64.875 1.95 ;
      RECT 65.51 0.575 65.67 0.72 ;
      RECT 66.08 0.575 66.24 1.95 ;
      RECT 66.65 0.575 66.81 0.72 ;
      RECT 1.51 0.6 1.67 3.005 ;
      RECT 0.19 0.625 0.35 3.28 ;
      RECT 6.22 0.63 6.38 1.95 ;
      RECT 7.24 0.63 7.4 1.95 ;
      RECT 8.26 0.63 8.42 1.95 ;
      RECT 9.28 0.63 9.44 1.95 ;
      RECT 10.3 0.63 10.46 1.95 ;
      RECT 11.32 0.63 11.48 1.95 ;
      RECT 12.34 0.63 12.5 1.95 ;
      RECT 13.36 0.63 13.52 1.95 ;
      RECT 14.38 0.63 14.54 1.95 ;
      RECT 2.83 0.65 2.99 0.72 ;
      RECT 4.15 0.65 4.31 0.72 ;
      RECT 5.47 0.65 5.63 0.72 ;
      RECT 18.395 0.67 18.555 0.93 ;
      RECT 2.805 0.72 3.015 1.01 ;
      RECT 4.125 0.72 4.335 1.01 ;
      RECT 5.445 0.72 5.655 1.01 ;
      RECT 17.995 0.72 18.205 1.01 ;
      RECT 18.555 0.72 18.77 0.93 ;
      RECT 19.97 0.72 20.18 1.01 ;
      RECT 20.77 0.72 20.98 1.01 ;
      RECT 24.365 0.72 24.575 1.01 ;
      RECT 25.495 0.72 25.705 1.01 ;
      RECT 28.03 0.72 28.28 1.01 ;
      RECT 30.62 0.72 30.83 1.01 ;
      RECT 31.47 0.72 31.68 1.01 ;
      RECT 35.095 0.72 35.15 1.01 ;
      RECT 37.895 0.72 38.105 1.01 ;
      RECT 45.095 0.72 45.305 1.01 ;
      RECT 47.87 0.72 48.08 1.01 ;
      RECT 50.615 0.72 50.825 1.01 ;
      RECT 53.885 0.72 54.095 1.01 ;
      RECT 55.475 0.72 55.685 1.01 ;
      RECT 56.52 0.72 56.615 1.01 ;
      RECT 56.615 0.72 56.64 1.42 ;
      RECT 57.02 0.72 57.23 1.01 ;
      RECT 58.97 0.72 59.02 1.01 ;
      RECT 63.895 0.72 64.105 1.01 ;
      RECT 65.485 0.72 65.695 1.01 ;
      RECT 66.625 0.72 66.835 1.42 ;
      RECT 15.64 0.745 15.8 0.935 ;
      RECT 32.63 0.745 32.79 0.935 ;
      RECT 34.4 0.745 34.56 0.935 ;
      RECT 51.39 0.745 51.55 0.86 ;
      RECT 51.9 0.745 52.06 0.86 ;
      RECT 61.4 0.745 61.56 0.86 ;
      RECT 61.91 0.745 62.07 0.86 ;
      RECT 68.1 0.745 68.26 0.86 ;
      RECT 33.14 0.845 33.3 0.955 ;
      RECT 33.89 0.845 34.05 0.955 ;
      RECT 16.745 0.895 16.905 1.055 ;
      RECT 18.61 0.93 18.93 1.285 ;
      RECT 38.82 0.935 38.98 1.055 ;
      RECT 52.215 0.955 52.455 1.245 ;
      RECT 52.745 0.955 52.805 1.63 ;
      RECT 52.805 0.955 52.955 1.245 ;
      RECT 52.455 0.97 52.565 1.23 ;
      RECT 70.725 0.97 70.885 1.23 ;
      RECT 39.57 0.995 39.73 1.13 ;
      RECT 44.27 0.995 44.43 1.13 ;
      RECT 54.345 0.995 54.505 1.13 ;
      RECT 60.27 1.005 60.33 1.36 ;
      RECT 60.33 1.005 60.43 1.28 ;
      RECT 2.83 1.01 2.99 3.28 ;
      RECT 4.15 1.01 4.31 3.28 ;
      RECT 5.47 1.01 5.63 3.28 ;
      RECT 18.02 1.01 18.18 3.28 ;
      RECT 19.995 1.01 20.18 1.23 ;
      RECT 20.795 1.01 20.955 1.33 ;
      RECT 24.39 1.01 24.55 3.13 ;
      RECT 25.52 1.01 25.68 1.33 ;
      RECT 30.645 1.01 30.805 2.03 ;
      RECT 31.495 1.01 31.68 1.23 ;
      RECT 37.895 1.01 38.055 1.28 ;
      RECT 45.12 1.01 45.28 2.23 ;
      RECT 47.87 1.01 48.03 1.28 ;
      RECT 50.64 1.01 50.825 1.12 ;
      RECT 53.91 1.01 54.07 3.28 ;
      RECT 55.5 1.01 55.66 3.28 ;
      RECT 57.02 1.01 57.18 1.28 ;
      RECT 63.92 1.01 64.08 3.28 ;
      RECT 65.51 1.01 65.67 3.28 ;
      RECT 17.245 1.02 17.405 1.28 ;
      RECT 18.93 1.02 19.47 1.18 ;
      RECT 19.47 1.02 19.63 1.195 ;
      RECT 29.145 1.02 29.305 1.195 ;
      RECT 35.895 1.02 36.055 1.54 ;
      RECT 49.42 1.02 49.58 1.32 ;
      RECT 57.92 1.02 58.08 1.23 ;
      RECT 29.66 1.025 29.82 1.285 ;
      RECT 37.37 1.025 37.505 1.285 ;
      RECT 37.505 1.025 37.53 1.42 ;
      RECT 48.42 1.025 48.58 1.285 ;
      RECT 58.43 1.025 58.59 1.285 ;
      RECT 61.63 1.03 61.84 1.48 ;
      RECT 16.745 1.055 16.955 1.39 ;
      RECT 38.77 1.055 38.98 1.43 ;
      RECT 60.12 1.055 60.27 1.36 ;
      RECT 60.625 1.055 60.835 1.345 ;
      RECT 17.145 1.07 17.245 1.28 ;
      RECT 28.47 1.07 29.145 1.195 ;
      RECT 47.045 1.07 47.87 1.22 ;
      RECT 51.645 1.07 51.805 1.33 ;
      RECT 57.42 1.07 57.92 1.195 ;
      RECT 65.12 1.07 65.28 1.54 ;
      RECT 67.995 1.07 68.155 1.195 ;
      RECT 70.37 1.07 70.725 1.23 ;
      RECT 6.57 1.105 6.78 1.395 ;
      RECT 69.94 1.105 70.15 1.42 ;
      RECT 50.64 1.12 51.645 1.28 ;
      RECT 17.595 1.13 17.67 1.42 ;
      RECT 17.67 1.13 17.805 1.42 ;
      RECT 20.375 1.13 20.585 1.42 ;
      RECT 21.965 1.13 22.175 1.42 ;
      RECT 23.105 1.13 23.315 1.42 ;
      RECT 35.495 1.13 35.705 1.42 ;
      RECT 37.69 1.13 37.715 1.42 ;
      RECT 38.295 1.13 38.405 1.47 ;
      RECT 38.405 1.13 38.505 1.42 ;
      RECT 39.545 1.13 39.755 1.495 ;
      RECT 43.125 1.13 43.335 1.42 ;
      RECT 44.245 1.13 44.455 1.495 ;
      RECT 53.32 1.13 53.705 1.42 ;
      RECT 54.295 1.13 54.505 1.495 ;
      RECT 56.8 1.13 56.825 1.42 ;
      RECT 59.37 1.13 59.53 1.42 ;
      RECT 59.53 1.13 59.58 1.42 ;
      RECT 68.825 1.13 69.035 1.42 ;
      RECT 68.355 1.17 68.515 1.43 ;
      RECT 19.47 1.195 19.68 1.355 ;
      RECT 28.22 1.195 29.12 1.23 ;
      RECT 29.12 1.195 29.305 1.28 ;
      RECT 38.245 1.195 38.295 1.47 ;
      RECT 57.37 1.195 57.92 1.23 ;
      RECT 67.57 1.195 68.355 1.355 ;
      RECT 47.02 1.22 47.87 1.23 ;
      RECT 50.295 1.22 50.455 1.48 ;
      RECT 20.02 1.23 20.18 1.28 ;
      RECT 28.22 1.23 28.63 1.355 ;
      RECT 31.52 1.23 31.68 1.28 ;
      RECT 47.02 1.23 47.205 1.38 ;
      RECT 57.37 1.23 57.58 1.355 ;
      RECT 57.895 1.23 58.08 1.28 ;
      RECT 70.37 1.23 70.605 1.58 ;
      RECT 52.805 1.245 52.905 1.58 ;
      RECT 49.795 1.27 49.955 1.53 ;
      RECT 50.245 1.27 50.295 2.36 ;
      RECT 17.145 1.28 17.305 1.57 ;
      RECT 29.12 1.28 29.28 1.54 ;
      RECT 50.64 1.28 50.8 3.28 ;
      RECT 57.895 1.28 58.055 2.77 ;
      RECT 18.77 1.285 18.93 3.28 ;
      RECT 48.42 1.285 48.53 1.63 ;
      RECT 49.42 1.32 49.795 1.48 ;
      RECT 60.65 1.345 60.81 2.77 ;
      RECT 19.52 1.355 19.68 1.52 ;
      RECT 28.22 1.355 28.38 2.03 ;
      RECT 57.37 1.355 57.53 1.47 ;
      RECT 67.57 1.355 67.73 1.95 ;
      RECT 19.12 1.36 19.28 1.54 ;
      RECT 47.02 1.38 47.18 1.52 ;
      RECT 6.595 1.395 6.755 1.78 ;
      RECT 17.62 1.42 17.67 1.98 ;
      RECT 17.67 1.42 17.78 1.77 ;
      RECT 20.4 1.42 20.56 3.28 ;
      RECT 21.99 1.42 22.15 3.28 ;
      RECT 23.13 1.42 23.29 3.28 ;
      RECT 30.145 1.42 30.25 1.81 ;
      RECT 35.495 1.42 35.655 2.03 ;
      RECT 36.94 1.42 37.03 1.81 ;
      RECT 43.15 1.42 43.31 3.28 ;
      RECT 48.92 1.42 49.01 1.81 ;
      RECT 52.645 1.42 52.745 1.63 ;
      RECT 59.395 1.42 59.53 1.77 ;
      RECT 59.53 1.42 59.555 1.98 ;
      RECT 66.65 1.42 66.81 3.28 ;
      RECT 68.85 1.42 69.01 3.28 ;
      RECT 69.965 1.42 70.125 1.605 ;
      RECT 15.36 1.46 15.57 1.91 ;
      RECT 32.86 1.46 33.07 1.91 ;
      RECT 34.12 1.46 34.33 1.91 ;
      RECT 37.92 1.47 38.08 1.52 ;
      RECT 38.08 1.47 38.405 1.63 ;
      RECT 51.995 1.47 52.155 1.68 ;
      RECT 52.155 1.47 52.645 1.63 ;
      RECT 57.02 1.47 57.18 1.605 ;
      RECT 57.18 1.47 57.53 1.63 ;
      RECT 50.295 1.48 50.405 2.36 ;
      RECT 3.745 1.515 3.955 1.965 ;
      RECT 4.495 1.52 4.705 1.97 ;
      RECT 5.07 1.52 5.28 1.97 ;
      RECT 19.52 1.52 19.805 1.54 ;
      RECT 37.895 1.52 38.08 1.68 ;
      RECT 46.995 1.52 47.18 1.68 ;
      RECT 47.495 1.52 47.655 1.82 ;
      RECT 50.995 1.52 51.155 1.88 ;
      RECT 51.155 1.52 51.995 1.68 ;
      RECT 3.17 1.525 3.38 1.975 ;
      RECT 16.365 1.54 16.575 1.83 ;
      RECT 19.12 1.54 19.33 1.86 ;
      RECT 19.52 1.54 20.18 1.68 ;
      RECT 21.57 1.54 21.78 1.83 ;
      RECT 23.995 1.54 24.02 1.83 ;
      RECT 24.02 1.54 24.205 2.02 ;
      RECT 25.495 1.54 25.705 1.83 ;
      RECT 29.095 1.54 29.305 1.83 ;
      RECT 31.855 1.54 32.065 1.83 ;
      RECT 34.92 1.54 35.15 1.83 ;
      RECT 35.895 1.54 36.105 1.83 ;
      RECT 36.345 1.54 36.555 1.83 ;
      RECT 39.135 1.54 39.345 1.83 ;
      RECT 40.725 1.54 40.935 1.83 ;
      RECT 41.865 1.54 42.075 1.83 ;
      RECT 58.245 1.54 58.455 1.83 ;
      RECT 60.245 1.54 60.455 1.83 ;
      RECT 63.145 1.54 63.355 1.83 ;
      RECT 65.095 1.54 65.305 1.83 ;
      RECT 67.945 1.54 68.175 1.935 ;
      RECT 70.795 1.54 71.005 1.83 ;
      RECT 16.77 1.57 16.93 2.03 ;
      RECT 16.93 1.57 17.305 1.73 ;
      RECT 70.37 1.58 70.53 3.005 ;
      RECT 56.995 1.605 57.18 1.765 ;
      RECT 68.445 1.63 68.655 1.97 ;
      RECT 68.355 1.67 68.445 1.93 ;
      RECT 19.645 1.68 20.18 1.73 ;
      RECT 37.895 1.68 38.055 1.78 ;
      RECT 46.995 1.68 47.155 2.03 ;
      RECT 19.97 1.73 20.18 1.83 ;
      RECT 56.995 1.765 57.155 2.03 ;
      RECT 17.67 1.77 17.83 2.03 ;
      RECT 20.745 1.77 20.905 2.03 ;
      RECT 31.495 1.77 31.655 2.36 ;
      RECT 47.87 1.77 48.03 2.03 ;
      RECT 49.42 1.77 49.58 2.36 ;
      RECT 59.37 1.77 59.53 2.03 ;
      RECT 71.42 1.77 71.58 2.24 ;
      RECT 18.18 1.81 18.34 2.07 ;
      RECT 30.09 1.81 30.25 2.07 ;
      RECT 36.94 1.81 37.1 2.07 ;
      RECT 48.85 1.81 49.01 2.07 ;
      RECT 58.86 1.81 59.02 2.07 ;
      RECT 20.905 1.82 20.93 2.36 ;
      RECT 47.495 1.82 47.87 1.98 ;
      RECT 70.725 1.82 70.795 2.03 ;
      RECT 71.395 1.82 71.42 2.24 ;
      RECT 16.39 1.83 16.55 3.28 ;
      RECT 21.595 1.83 21.755 2.36 ;
      RECT 25.52 1.83 25.68 2.23 ;
      RECT 31.88 1.83 32.04 3.28 ;
      RECT 36.37 1.83 36.53 2.03 ;
      RECT 39.16 1.83 39.32 3.28 ;
      RECT 40.75 1.83 40.91 3.28 ;
      RECT 41.89 1.83 42.05 3.28 ;
      RECT 58.27 1.83 58.43 3.28 ;
      RECT 60.27 1.83 60.455 1.98 ;
      RECT 63.17 1.83 63.33 3.13 ;
      RECT 70.795 1.83 70.98 2.03 ;
      RECT 6.195 1.95 6.405 2.24 ;
      RECT 7.215 1.95 7.425 2.24 ;
      RECT 8.235 1.95 8.445 2.24 ;
      RECT 9.255 1.95 9.465 2.24 ;
      RECT 10.275 1.95 10.485 2.24 ;
      RECT 11.295 1.95 11.505 2.24 ;
      RECT 12.315 1.95 12.525 2.24 ;
      RECT 13.335 1.95 13.545 2.24 ;
      RECT 14.355 1.95 14.565 2.24 ;
      RECT 21.17 1.95 21.38 2.24 ;
      RECT 22.535 1.95 22.745 2.24 ;
      RECT 25.91 1.95 26.12 2.24 ;
      RECT 27.275 1.95 27.485 2.24 ;
      RECT 39.93 1.95 40.14 2.24 ;
      RECT 41.295 1.95 41.505 2.24 ;
      RECT 44.67 1.95 44.88 2.24 ;
      RECT 46.035 1.95 46.245 2.24 ;
      RECT 54.68 1.95 54.89 2.24 ;
      RECT 56.045 1.95 56.255 2.24 ;
      RECT 64.69 1.95 64.9 2.24 ;
      RECT 66.055 1.95 66.265 2.24 ;
      RECT 67.545 1.95 67.755 1.97 ;
      RECT 69.01 1.95 69.155 2.24 ;
      RECT 71.37 1.95 71.395 2.24 ;
      RECT 23.47 1.97 23.63 2.23 ;
      RECT 42.27 1.97 42.43 2.23 ;
      RECT 42.795 1.97 42.955 2.23 ;
      RECT 54.32 1.97 54.48 3.005 ;
      RECT 64.295 1.97 64.455 2.36 ;
      RECT 67.345 1.97 67.755 2.24 ;
      RECT 60.295 1.98 60.455 2.03 ;
      RECT 23.63 2.02 24.045 2.18 ;
      RECT 24.045 2.02 24.205 2.23 ;
      RECT 42.43 2.02 42.795 2.18 ;
      RECT 20.77 2.03 20.905 2.36 ;
      RECT 70.725 2.03 70.885 2.63 ;
      RECT 15.64 2.12 15.8 2.77 ;
      RECT 32.63 2.12 32.79 2.77 ;
      RECT 33.14 2.12 33.3 2.77 ;
      RECT 33.89 2.12 34.05 2.77 ;
      RECT 34.4 2.12 34.56 2.77 ;
      RECT 51.39 2.12 51.55 2.77 ;
      RECT 51.9 2.12 52.06 2.36 ;
      RECT 61.4 2.12 61.56 2.36 ;
      RECT 61.91 2.12 62.07 2.77 ;
      RECT 68.1 2.12 68.26 2.77 ;
      RECT 62.82 2.19 62.98 2.36 ;
      RECT 6.22 2.24 6.38 3.28 ;
      RECT 7.24 2.24 7.4 3.28 ;
      RECT 8.26 2.24 8.42 3.28 ;
      RECT 9.28 2.24 9.44 3.28 ;
      RECT 10.3 2.24 10.46 3.28 ;
      RECT 11.32 2.24 11.48 3.28 ;
      RECT 12.34 2.24 12.5 3.28 ;
      RECT 13.36 2.24 13.52 3.28 ;
      RECT 14.38 2.24 14.54 3.28 ;
      RECT 21.195 2.24 21.355 3.28 ;
      RECT 22.56 2.24 22.72 3.28 ;
      RECT 25.935 2.24 26.095 3.28 ;
      RECT 27.3 2.24 27.46 3.28 ;
      RECT 39.955 2.24 40.115 3.28 ;
      RECT 41.32 2.24 41.48 3.28 ;
      RECT 44.695 2.24 44.855 3.28 ;
      RECT 46.06 2.24 46.22 3.28 ;
      RECT 54.705 2.24 54.865 3.28 ;
      RECT 56.07 2.24 56.23 3.28 ;
      RECT 64.715 2.24 64.875 3.28 ;
      RECT 66.08 2.24 66.24 3.28 ;
      RECT 67.345 2.24 67.53 2.36 ;
      RECT 52.82 2.32 52.98 2.58 ;
      RECT 0.35 2.36 0.58 2.65 ;
      RECT 20.745 2.36 20.905 2.65 ;
      RECT 20.905 2.36 20.955 2.65 ;
      RECT 21.57 2.36 21.78 2.65 ;
      RECT 25.115 2.36 25.325 2.65 ;
      RECT 26.705 2.36 26.915 2.65 ;
      RECT 27.845 2.36 28.055 2.65 ;
      RECT 29.475 2.36 29.685 2.65 ;
      RECT 31.47 2.36 31.68 2.65 ;
      RECT 43.875 2.36 44.085 2.65 ;
      RECT 45.465 2.36 45.675 2.65 ;
      RECT 46.605 2.36 46.815 2.65 ;
      RECT 49.395 2.36 49.605 2.65 ;
      RECT 50.22 2.36 50.295 2.65 ;
      RECT 50.295 2.36 50.43 2.65 ;
      RECT 51.875 2.36 52.085 2.65 ;
      RECT 61.375 2.36 61.585 2.65 ;
      RECT 62.77 2.36 62.98 2.69 ;
      RECT 64.27 2.36 64.48 2.65 ;
      RECT 67.32 2.36 67.53 2.65 ;
      RECT 52.27 2.37 52.82 2.53 ;
      RECT 52.27 2.53 52.43 3.005 ;
      RECT 25.14 2.65 25.3 3.28 ;
      RECT 26.73 2.65 26.89 3.28 ;
      RECT 27.87 2.65 28.03 3.28 ;
      RECT 29.5 2.65 29.66 3.28 ;
      RECT 43.9 2.65 44.06 3.28 ;
      RECT 45.49 2.65 45.65 3.28 ;
      RECT 46.63 2.65 46.79 3.28 ;
      RECT 51.9 2.65 52.06 3.28 ;
      RECT 61.4 2.65 61.56 3.28 ;
      RECT 15.615 2.77 15.825 3.06 ;
      RECT 32.605 2.77 32.815 3.06 ;
      RECT 33.115 2.77 33.325 3.06 ;
      RECT 33.865 2.77 34.075 3.06 ;
      RECT 34.375 2.77 34.585 3.06 ;
      RECT 51.365 2.77 51.575 3.06 ;
      RECT 57.87 2.77 58.08 3.06 ;
      RECT 60.625 2.77 60.835 3.06 ;
      RECT 61.885 2.77 62.095 3.06 ;
      RECT 68.075 2.77 68.285 3.06 ;
      RECT 1.485 3.005 1.695 3.295 ;
      RECT 52.245 3.005 52.455 3.295 ;
      RECT 54.295 3.005 54.505 3.295 ;
      RECT 70.345 3.005 70.555 3.295 ;
      RECT 15.64 3.06 15.8 3.28 ;
      RECT 32.63 3.06 32.79 3.28 ;
      RECT 33.14 3.06 33.3 3.28 ;
      RECT 33.89 3.06 34.05 3.28 ;
      RECT 34.4 3.06 34.56 3.28 ;
      RECT 51.39 3.06 51.55 3.28 ;
      RECT 60.65 3.06 60.81 3.28 ;
      RECT 61.91 3.06 62.07 3.28 ;
      RECT 68.1 3.06 68.26 3.28 ;
    LAYER Metal2 ;
      RECT 0.12 0.355 71.53 0.555 ;
      RECT 0.12 0.555 0.585 2.09 ;
      RECT 1.275 0.555 1.905 2.09 ;
      RECT 2.595 0.555 71.53 3.425 ;
      RECT 71.53 1.175 71.995 2.195 ;
      RECT 0.12 2.09 2.595 3.425 ;
  END
END weft_pdice_lat_1

END LIBRARY
