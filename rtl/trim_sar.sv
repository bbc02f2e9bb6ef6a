// Trim search
`timescale 1ns / 1ps

module trim_sar #(
    parameter int SETTLE_CYCLES = 5,
    parameter int WAKE_CYCLES = 25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
    input  logic       pd,
    input  logic [4:0] code_in,
    output logic [4:0] trim,
    output logic       trim_half,
    output logic       cmp_clk,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        STROBE
    } state_t;

    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);

    state_t     state;
    logic [4:0] code;
    logic [2:0] bit_index;
    logic [2:0] count;
    logic       half;
    logic       start_last;
    logic       pd_meta;
    logic       pd_sync;
    logic [WAKE_BITS - 1:0] wake_count;
    logic       awake;

    // Drive the stored code while load is high
    // load selects code_in through a multiplexer, so TRIM takes the stored code without a clock
    // edge and keeps it through a reset.
    assign trim      = load ? code_in : code;
    assign trim_half = half & ~load;

    // Synchronise PD
    // Both stages reset low, so that a start a few cycles after reset is taken as before. A
    // search started while a PD high is still in the synchroniser is aborted two cycles later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // Hold off a start until VOUT is back
    // The count reloads while PD is high, so a start is taken only WAKE_CYCLES after the
    // synchronised PD falls. Until then VOUT is low and every decision would keep its bit.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_count <= '0;
        else if (pd_sync)
            wake_count <= WAKE_BITS'(WAKE_CYCLES);
        else if (wake_count != '0)
            wake_count <= wake_count - 1'b1;
    end

    assign awake = !pd_sync && wake_count == '0;

    // Search one bit a pass, from the top
    // CMP is read on the edge that ends the comparator's clock. The comparator decided within
    // nanoseconds of the rising edge and its latch holds, so CMP has been stable for a whole
    // clock period and needs no synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            code       <= RESET_CODE;
            bit_index  <= 3'd4;
            count      <= 3'd0;
            half       <= 1'b0;
            cmp_clk    <= 1'b0;
            done       <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_last <= start;

            // Abort a search when PD rises
            // With VOUT gone the comparator reads high at every bit, so the partial code is
            // dropped and TRIM returns to the reset code, or to code_in while load is high.
            if (pd_sync && state != IDLE) begin
                state   <= IDLE;
                code    <= RESET_CODE;
                half    <= 1'b0;
                cmp_clk <= 1'b0;
                done    <= 1'b0;
            end else if (load) begin
                state   <= IDLE;
                half    <= 1'b0;
                cmp_clk <= 1'b0;
            end else begin
                case (state)
                    // Start on a rising edge of start, once awake
                    IDLE: begin
                        if (start && !start_last && awake) begin
                            code      <= RESET_CODE;
                            bit_index <= 3'd4;
                            count     <= 3'd0;
                            half      <= 1'b1;
                            done      <= 1'b0;
                            state     <= SETTLE;
                        end
                    end

                    // Wait for VOUT, then clock the comparator once
                    SETTLE: begin
                        if (count == 3'(SETTLE_CYCLES - 1)) begin
                            cmp_clk <= 1'b1;
                            state   <= STROBE;
                        end else begin
                            count <= count + 3'd1;
                        end
                    end

                    // Clear the bit when VOUT is above VTRIM, then try the next
                    STROBE: begin
                        cmp_clk <= 1'b0;
                        count   <= 3'd0;
                        if (bit_index == 3'd0) begin
                            code[0] <= code[0] & ~cmp;
                            half    <= 1'b0;
                            done    <= 1'b1;
                            state   <= IDLE;
                        end else begin
                            code[bit_index]        <= code[bit_index] & ~cmp;
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                            state                  <= SETTLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
