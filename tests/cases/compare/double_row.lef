# a MACRO two rows high, which the comparison's area of width times 4.07 um cannot take
VERSION 5.7 ;
MACRO sky130_fd_sc_hvl__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 8.140 ;
END sky130_fd_sc_hvl__inv_1
