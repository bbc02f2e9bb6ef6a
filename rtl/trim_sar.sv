// Trim search
`timescale 1ns / 1ps

module trim_sar #(
    parameter int SETTLE_CYCLES = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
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

    state_t     state;
    logic [4:0] code;
    logic [2:0] bit_index;
    logic [2:0] count;
    logic       half;
    logic       start_last;

    // Drive the stored code while load is high
    // load selects code_in through a multiplexer, so TRIM takes the stored code without a clock
    // edge and keeps it through a reset.
    assign trim      = load ? code_in : code;
    assign trim_half = half & ~load;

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

            if (load) begin
                state   <= IDLE;
                half    <= 1'b0;
                cmp_clk <= 1'b0;
            end else begin
                case (state)
                    // Start on a rising edge of start
                    IDLE: begin
                        if (start && !start_last) begin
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
