# the MACRO's SIZE gives a word where its width belongs
VERSION 5.7 ;
MACRO sky130_fd_sc_hvl__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE one.44 BY 4.070 ;
  SYMMETRY X Y ;
END sky130_fd_sc_hvl__inv_1
