// Production-test sequencer: settles, counts the modulator's ones and judges them against a window.
`timescale 1ns / 1ps

module emmsd_ctrl #(
    parameter int SETTLE_CYCLES = 32,
    parameter int COUNT_CYCLES  = 256
) (
    input  logic       clk,      // DCLK, rises with P2
    input  logic       rst_n,
    input  logic       tm,       // asynchronous, from the tester
    input  logic       dout,
    input  logic [8:0] win_lo,
    input  logic [8:0] win_hi,
    output logic       test_en,  // registered, drives the test mux
    output logic [8:0] count,
    output logic       done,
    output logic       pass
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DONE} state_t;

    state_t     state;
    logic [1:0] tm_sync;
    logic [8:0] cycle;

    // TM SYNCHRONISER

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tm_sync <= 2'b00;
        else        tm_sync <= {tm_sync[0], tm};
    end

    // SEQUENCE

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            cycle   <= '0;
            count   <= '0;
            test_en <= 1'b0;
        end else if (!tm_sync[1]) begin
            state   <= IDLE;
            cycle   <= '0;
            count   <= '0;
            test_en <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state   <= SETTLE;
                    cycle   <= '0;
                    count   <= '0;
                    test_en <= 1'b1;
                end
                SETTLE: begin
                    if (cycle == 9'(SETTLE_CYCLES - 1)) begin
                        state <= COUNT;
                        cycle <= '0;
                    end else begin
                        cycle <= cycle + 9'd1;
                    end
                end
                COUNT: begin
                    count <= count + 9'(dout);
                    if (cycle == 9'(COUNT_CYCLES - 1)) state <= DONE;
                    else                                cycle <= cycle + 9'd1;
                end
                DONE: ;
            endcase
        end
    end

    // VERDICT

    assign done = (state == DONE);
    assign pass = done && (count >= win_lo) && (count <= win_hi);

endmodule
