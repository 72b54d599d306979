# the MACRO gives two SIZE lines
VERSION 5.7 ;
MACRO sky130_fd_sc_hvl__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SIZE 0.960 BY 4.070 ;
END sky130_fd_sc_hvl__inv_1
