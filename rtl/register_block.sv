module register_block #(
    parameter logic [5:0] CTLE_OFFSET_RESET = 6'd0,
    parameter int DELAY_BITS = 2
) (
    input  logic         clk,
    input  logic         reset_n,

    input  logic         reg_write,
    input  logic         reg_read,
    input  logic [7:0]   reg_address,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data,

    output logic [1:0]   ctle_code,
    output logic [3:0]   dfe_code,
    output logic         start,
    output logic [3:0]   skip,
    output logic         prbs_loopback,
    output logic [15:0]  timeout,
    output logic [2:0]   prbs_select,
    output logic [39:0]  pi_register,
    output logic [47:0]  trim_even_register,
    output logic [47:0]  trim_odd_register,
    output logic [47:0]  ctle_offset_register,
    output logic [31:0]  slip_register,
    output logic [8*DELAY_BITS-1:0] delay_register,

    input  logic [7:0]   pi_write,
    input  logic [4:0]   pi_value,
    input  logic [7:0]   trim_even_write,
    input  logic [5:0]   trim_even_value,
    input  logic [7:0]   trim_odd_write,
    input  logic [5:0]   trim_odd_value,
    input  logic [7:0]   ctle_offset_write,
    input  logic [5:0]   ctle_offset_value,
    input  logic [7:0]   slip_write,
    input  logic [3:0]   slip_value,
    input  logic [7:0]   delay_write,
    input  logic [DELAY_BITS-1:0] delay_value,

    input  logic         busy,
    input  logic         done,
    input  logic         timed_out,
    input  logic [3:0]   step_timed_out,
    input  logic [2:0]   step,
    input  logic [15:0]  failed_slicers,
    input  logic [7:0]   failed_lanes,
    input  logic         dll_locked,
    input  logic         dll_timed_out,
    input  logic         dll_failed,
    input  logic         dll_lost,

    input  logic [7:0]   lane_errors,
    input  logic [7:0]   lane_errors_valid,
    input  logic [5:0]   selected_errors,
    input  logic         selected_valid
);

    localparam logic [7:0] ADDRESS_CTLE          = 8'h00;
    localparam logic [7:0] ADDRESS_DFE           = 8'h01;
    localparam logic [7:0] ADDRESS_TRAIN_CTRL    = 8'h02;
    localparam logic [7:0] ADDRESS_TIMEOUT       = 8'h03;
    localparam logic [7:0] ADDRESS_STATUS        = 8'h04;
    localparam logic [7:0] ADDRESS_FAILED_SLICER = 8'h05;
    localparam logic [7:0] ADDRESS_FAILED_LANE   = 8'h06;
    localparam logic [7:0] ADDRESS_LOOPBACK      = 8'h07;
    localparam logic [7:0] ADDRESS_PI            = 8'h08;
    localparam logic [7:0] ADDRESS_TRIM          = 8'h10;
    localparam logic [7:0] ADDRESS_SLIP          = 8'h20;
    localparam logic [7:0] ADDRESS_DELAY         = 8'h28;
    localparam logic [7:0] ADDRESS_ERRORS        = 8'h30;
    localparam logic [7:0] ADDRESS_SELECT        = 8'h31;
    localparam logic [7:0] ADDRESS_STICKY        = 8'h32;
    localparam logic [7:0] ADDRESS_CTLE_OFFSET   = 8'h38;

    logic [15:0] prbs_errors;
    logic [7:0]  prbs_sticky;
    logic        prbs_enable;
    logic        clear_errors;
    logic        clear_sticky;
    logic [16:0] error_sum;
    logic [15:0] errors_next;
    logic [7:0]  sticky_next;
    logic [2:0]  lane;

    assign lane = reg_address[2:0];

    // host writes; lane codes belong to the sequencer while it runs, so host writes to them are dropped
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ctle_code <= '0;
            dfe_code <= '0;
            start <= 1'b0;
            skip <= '0;
            prbs_enable <= 1'b0;
            prbs_loopback <= 1'b0;
            prbs_select <= '0;
            timeout <= 16'd4096;
            pi_register <= '0;
            trim_even_register <= {8{6'd32}};
            trim_odd_register <= {8{6'd32}};
            ctle_offset_register <= {8{CTLE_OFFSET_RESET}};
            slip_register <= '0;
            delay_register <= '0;
        end else begin
            start <= 1'b0;
            if (reg_write) begin
                case (reg_address)
                    ADDRESS_CTLE: ctle_code <= reg_write_data[1:0];
                    ADDRESS_DFE: dfe_code <= reg_write_data[3:0];
                    ADDRESS_TRAIN_CTRL: begin
                        start <= reg_write_data[0] && !busy;
                        skip <= reg_write_data[4:1];
                        prbs_enable <= reg_write_data[5];
                    end
                    ADDRESS_TIMEOUT: timeout <= reg_write_data;
                    ADDRESS_LOOPBACK: prbs_loopback <= reg_write_data[0];
                    ADDRESS_SELECT: prbs_select <= reg_write_data[2:0];
                    default: ;
                endcase
                if (!busy) begin
                    if (reg_address[7:3] == ADDRESS_PI[7:3])
                        pi_register[5*lane +: 5] <= reg_write_data[4:0];
                    if (reg_address[7:4] == ADDRESS_TRIM[7:4]) begin
                        if (reg_address[0])
                            trim_odd_register[6*reg_address[3:1] +: 6] <= reg_write_data[5:0];
                        else
                            trim_even_register[6*reg_address[3:1] +: 6] <= reg_write_data[5:0];
                    end
                    if (reg_address[7:3] == ADDRESS_SLIP[7:3])
                        slip_register[4*lane +: 4] <= reg_write_data[3:0];
                    if (reg_address[7:3] == ADDRESS_DELAY[7:3])
                        delay_register[DELAY_BITS*lane +: DELAY_BITS] <= reg_write_data[DELAY_BITS-1:0];
                    if (reg_address[7:3] == ADDRESS_CTLE_OFFSET[7:3])
                        ctle_offset_register[6*lane +: 6] <= reg_write_data[5:0];
                end
            end

            // the sequencer's writes, one lane or all of them at a time
            for (int index = 0; index < 8; index++) begin
                if (pi_write[index])
                    pi_register[5*index +: 5] <= pi_value;
                if (trim_even_write[index])
                    trim_even_register[6*index +: 6] <= trim_even_value;
                if (trim_odd_write[index])
                    trim_odd_register[6*index +: 6] <= trim_odd_value;
                if (ctle_offset_write[index])
                    ctle_offset_register[6*index +: 6] <= ctle_offset_value;
                if (slip_write[index])
                    slip_register[4*index +: 4] <= slip_value;
                if (delay_write[index])
                    delay_register[DELAY_BITS*index +: DELAY_BITS] <= delay_value;
            end
        end
    end

    // PRBS7 errors of the selected lane and one sticky flag a lane, both cleared by their read. The
    // clear is decoded into a register first, so the bus inputs stay out of the count's adder, and a
    // read returns the value that the clear then drops, so no error is lost between the two.
    assign error_sum = (clear_errors ? 17'd0 : {1'b0, prbs_errors})
                       + (prbs_enable && selected_valid ? {11'd0, selected_errors} : 17'd0);
    assign errors_next = error_sum[16] ? 16'hffff : error_sum[15:0];
    assign sticky_next = (clear_sticky ? 8'd0 : prbs_sticky)
                         | (prbs_enable ? lane_errors & lane_errors_valid : 8'd0);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clear_errors <= 1'b0;
            clear_sticky <= 1'b0;
            prbs_errors <= '0;
            prbs_sticky <= '0;
        end else begin
            clear_errors <= reg_read && reg_address == ADDRESS_ERRORS;
            clear_sticky <= reg_read && reg_address == ADDRESS_STICKY;
            prbs_errors <= errors_next;
            prbs_sticky <= sticky_next;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_read_data <= '0;
        end else if (reg_read) begin
            reg_read_data <= '0;
            case (reg_address)
                ADDRESS_CTLE: reg_read_data <= {14'd0, ctle_code};
                ADDRESS_DFE: reg_read_data <= {12'd0, dfe_code};
                ADDRESS_TRAIN_CTRL: reg_read_data <= {10'd0, prbs_enable, skip, 1'b0};
                ADDRESS_TIMEOUT: reg_read_data <= timeout;
                ADDRESS_STATUS: reg_read_data <= {2'd0, dll_lost, dll_failed, dll_timed_out, step, dll_locked,
                                                  step_timed_out, timed_out, done, busy};
                ADDRESS_FAILED_SLICER: reg_read_data <= failed_slicers;
                ADDRESS_FAILED_LANE: reg_read_data <= {8'd0, failed_lanes};
                ADDRESS_LOOPBACK: reg_read_data <= {15'd0, prbs_loopback};
                ADDRESS_ERRORS: reg_read_data <= errors_next;
                ADDRESS_SELECT: reg_read_data <= {13'd0, prbs_select};
                ADDRESS_STICKY: reg_read_data <= {8'd0, sticky_next};
                default: ;
            endcase
            if (reg_address[7:3] == ADDRESS_PI[7:3])
                reg_read_data <= {11'd0, pi_register[5*lane +: 5]};
            if (reg_address[7:4] == ADDRESS_TRIM[7:4])
                reg_read_data <= {10'd0, reg_address[0] ? trim_odd_register[6*reg_address[3:1] +: 6]
                                                       : trim_even_register[6*reg_address[3:1] +: 6]};
            if (reg_address[7:3] == ADDRESS_SLIP[7:3])
                reg_read_data <= {12'd0, slip_register[4*lane +: 4]};
            if (reg_address[7:3] == ADDRESS_DELAY[7:3])
                reg_read_data <= 16'(delay_register[DELAY_BITS*lane +: DELAY_BITS]);
            if (reg_address[7:3] == ADDRESS_CTLE_OFFSET[7:3])
                reg_read_data <= {10'd0, ctle_offset_register[6*lane +: 6]};
        end
    end

endmodule
