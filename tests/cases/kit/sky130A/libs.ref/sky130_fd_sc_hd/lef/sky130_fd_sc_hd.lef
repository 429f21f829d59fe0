VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sky130_fd_sc_hd__ebufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.6 BY 2.72 ;
  SITE unithd ;
END sky130_fd_sc_hd__ebufn_2

MACRO sky130_fd_sc_hd__einvp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.76 BY 2.72 ;
  SITE unithd ;
END sky130_fd_sc_hd__einvp_1

MACRO sky130_fd_sc_hd__einvp_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.68 BY 2.72 ;
  SITE unithd ;
END sky130_fd_sc_hd__einvp_2

END LIBRARY
