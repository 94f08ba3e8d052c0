// Register port to the SoC, clocked at the reference.
module registers #(
    parameter int              CODE_BITS      = 8,
    parameter logic [3:0]      NDIV           = 4'd15,
    parameter logic            MANUAL         = 1'b0,
    parameter logic            OPEN_LOOP      = 1'b0,
    parameter logic            START_LOCKED   = 1'b0,
    parameter logic [15:0]     PRESET_BAND    = '0,
    parameter logic [11:0]     PRESET_FINE    = 12'h500,
    parameter logic [31:0]     TRIMS          = 32'h8888_8888,
    parameter logic [63:0]     FRACTIONS      = '0,
    parameter logic [3:0]      K_ACQUIRE      = 4'd3,
    parameter logic [3:0]      K_LOCK         = 4'd10,
    parameter logic [3:0]      REVERSALS      = 4'd4,
    parameter logic [9:0]      CODES_PER_STEP = '0,
    parameter logic [7:0]      SETTLE         = 8'd16
) (
    input  logic                 clk,              // reference
    input  logic                 rst_n,
    input  logic [3:0]           address,
    input  logic [15:0]          write_data,
    input  logic                 write,
    output logic [15:0]          read_data,

    // STATUS
    input  logic                 lock,
    input  logic                 cal_failed,
    input  logic                 gear,
    input  logic [2:0]           phase,
    input  logic [CODE_BITS-1:0] band,
    input  logic [11:0]          fine,

    // CONTROL
    output logic [3:0]           ndiv,
    output logic                 manual,
    output logic                 open_loop,
    output logic                 start_locked,
    output logic                 new_ndiv,         // one cycle
    output logic                 restart,          // one cycle
    output logic [CODE_BITS-1:0] preset_band,
    output logic [11:0]          preset_fine,
    output logic [7:0][3:0]      trims,
    output logic [7:0][7:0]      fractions,
    output logic [3:0]           k_acquire,
    output logic [3:0]           k_lock,
    output logic [3:0]           reversals,
    output logic [9:0]           codes_per_step,
    output logic [7:0]           settle_cycles
);

    // MAP
    localparam logic [3:0] CONTROL_ADDRESS  = 4'h0;
    localparam logic [3:0] STATUS_ADDRESS   = 4'h1;
    localparam logic [3:0] BAND_ADDRESS     = 4'h2;
    localparam logic [3:0] FINE_ADDRESS     = 4'h3;
    localparam logic [3:0] PRESET_B_ADDRESS = 4'h4;
    localparam logic [3:0] PRESET_F_ADDRESS = 4'h5;
    localparam logic [3:0] TRIM_ADDRESS     = 4'h6;    // and 7
    localparam logic [3:0] FRACTION_ADDRESS = 4'h8;    // to b
    localparam logic [3:0] GAIN_ADDRESS     = 4'hc;
    localparam logic [3:0] SEARCH_ADDRESS   = 4'hd;
    localparam logic [3:0] SETTLE_ADDRESS   = 4'he;

    // The output range is N = 10 to 15. A write of any other ratio leaves the old one.
    logic ndiv_valid;

    assign ndiv_valid = write_data[3:0] >= 4'd10;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ndiv           <= NDIV;
            manual         <= MANUAL;
            open_loop      <= OPEN_LOOP;
            start_locked   <= START_LOCKED;
            new_ndiv       <= 1'b0;
            restart        <= 1'b0;
            preset_band    <= CODE_BITS'(PRESET_BAND);
            preset_fine    <= PRESET_FINE;
            trims          <= TRIMS;
            fractions      <= FRACTIONS;
            k_acquire      <= K_ACQUIRE;
            k_lock         <= K_LOCK;
            reversals      <= REVERSALS;
            codes_per_step <= CODES_PER_STEP;
            settle_cycles  <= SETTLE;
        end else begin
            new_ndiv <= 1'b0;
            restart  <= 1'b0;
            if (write) begin
                case (address)
                    CONTROL_ADDRESS: begin
                        if (ndiv_valid) begin
                            ndiv     <= write_data[3:0];
                            new_ndiv <= write_data[3:0] != ndiv;
                        end
                        manual       <= write_data[4];
                        open_loop    <= write_data[5];
                        start_locked <= write_data[6];
                        restart      <= write_data[8];
                    end
                    PRESET_B_ADDRESS: preset_band <= write_data[CODE_BITS-1:0];
                    PRESET_F_ADDRESS: preset_fine <= write_data[11:0];
                    TRIM_ADDRESS:     trims[3:0] <= write_data;
                    TRIM_ADDRESS + 1: trims[7:4] <= write_data;
                    FRACTION_ADDRESS:     fractions[1:0] <= write_data;
                    FRACTION_ADDRESS + 1: fractions[3:2] <= write_data;
                    FRACTION_ADDRESS + 2: fractions[5:4] <= write_data;
                    FRACTION_ADDRESS + 3: fractions[7:6] <= write_data;
                    GAIN_ADDRESS: begin
                        k_acquire <= write_data[3:0];
                        k_lock    <= write_data[7:4];
                        reversals <= write_data[11:8];
                    end
                    SEARCH_ADDRESS: codes_per_step <= write_data[9:0];
                    SETTLE_ADDRESS: settle_cycles  <= write_data[7:0];
                    default: ;
                endcase
            end
        end
    end

    // READ
    always_comb begin
        case (address)
            CONTROL_ADDRESS:      read_data = {9'd0, start_locked, open_loop, manual, ndiv};
            STATUS_ADDRESS:       read_data = {9'd0, phase, 1'b0, gear, cal_failed, lock};
            BAND_ADDRESS:         read_data = 16'(band);
            FINE_ADDRESS:         read_data = {4'd0, fine};
            PRESET_B_ADDRESS:     read_data = 16'(preset_band);
            PRESET_F_ADDRESS:     read_data = {4'd0, preset_fine};
            TRIM_ADDRESS:         read_data = trims[3:0];
            TRIM_ADDRESS + 1:     read_data = trims[7:4];
            FRACTION_ADDRESS:     read_data = fractions[1:0];
            FRACTION_ADDRESS + 1: read_data = fractions[3:2];
            FRACTION_ADDRESS + 2: read_data = fractions[5:4];
            FRACTION_ADDRESS + 3: read_data = fractions[7:6];
            GAIN_ADDRESS:         read_data = {4'd0, reversals, k_lock, k_acquire};
            SEARCH_ADDRESS:       read_data = {6'd0, codes_per_step};
            SETTLE_ADDRESS:       read_data = {8'd0, settle_cycles};
            default:              read_data = 16'd0;
        endcase
    end

endmodule
