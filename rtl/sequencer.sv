// -----------------------------------------------------------------------------
// sequencer.sv         Rotation, readout and precharge phase sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer (
    input  logic       CLK8,
    input  logic       RSTN,
    output logic [7:0] ROTA,
    output logic [7:0] ROTB,
    output logic       RDA,
    output logic       RDB,
    output logic       PREA,
    output logic       PREB,
    output logic       FAST
);

    // Reset synchroniser
    // RSTN is asynchronous to CLK8, so its release is retimed by two flip-flops
    // to avoid a recovery violation. This delays slot 0 of the first frame to
    // the third CLK8 rising edge after RSTN rises.
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge CLK8 or negedge RSTN) begin
        if (!RSTN) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Slot and frame counters
    // The frame count resets to the last frame of bank B, so the first edge
    // after reset opens frame 0 with bank A integrating. Its LSB is the bank.
    logic [2:0] slot;
    logic [3:0] frame;
    logic [2:0] slot_next;
    logic [3:0] frame_next;

    always_comb begin
        slot_next  = slot + 3'd1;
        frame_next = (slot == 3'd7) ? frame + 4'd1 : frame;
    end

    always_ff @(posedge CLK8 or negedge reset_n) begin
        if (!reset_n) begin
            slot  <= 3'd7;
            frame <= 4'hf;
        end else begin
            slot  <= slot_next;
            frame <= frame_next;
        end
    end

    // Phase decode for the coming slot
    logic       bank_b;
    logic [7:0] rotate;
    logic       readout;
    logic       precharge;

    assign bank_b    = frame_next[0];
    assign rotate    = 8'd1 << slot_next;
    assign readout   = (slot_next >= 3'd1) && (slot_next <= 3'd3);
    assign precharge = (slot_next == 3'd5) || (slot_next == 3'd6);

    // Output registers
    // In reset every rotation, read-out and precharge switch is closed, so
    // CH, the sixteen capacitors and Cb all sit at VPRE when slot 0 opens,
    // within about 10 mV of their levels (betsinc records, section 19.9).
    // FAST falls as frame 3 opens, over twice the time ta's self-bias takes
    // to settle at the slowest corner, and stays low, although the frame
    // count wraps, because nothing but reset sets it again.
    always_ff @(posedge CLK8 or negedge reset_n) begin
        if (!reset_n) begin
            ROTA <= 8'hff;
            ROTB <= 8'hff;
            RDA  <= 1'b1;
            RDB  <= 1'b1;
            PREA <= 1'b1;
            PREB <= 1'b1;
            FAST <= 1'b1;
        end else begin
            ROTA <= bank_b ? 8'd0 : rotate;
            ROTB <= bank_b ? rotate : 8'd0;
            RDA  <= bank_b & readout;
            RDB  <= ~bank_b & readout;
            PREA <= bank_b & precharge;
            PREB <= ~bank_b & precharge;
            FAST <= FAST & (frame_next != 4'd3);
        end
    end

endmodule
