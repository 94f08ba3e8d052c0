// DCO package in the form that aaric/twin.py writes.
package aaric_dco_pkg;

    localparam int          CELLS          = 255;          // matrix cells, five stages of 51 rows
    localparam int          BAND_750       = 82;           // measured code nearest 750 MHz
    localparam logic [9:0]  CODES_PER_STEP = 10'd705;   // 44.07 codes for a rise of the all-off frequency, 6.4 bits

endpackage
