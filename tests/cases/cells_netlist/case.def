VERSION 5.8 ;
DESIGN sequencer ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - _398_ sky130_fd_sc_hd__inv_1 + PLACED ( 1000 2720 ) N ;
    - _399_ sky130_fd_sc_hd__inv_1 + PLACED ( 3000 2720 ) N ;
    - valid$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 5000 2720 ) N ;
    - _787__1 sky130_fd_sc_hd__conb_1 + PLACED ( 9000 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 2720 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 500 2720 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 700 5440 ) FS ;
END COMPONENTS
END DESIGN
