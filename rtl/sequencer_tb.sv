// -----------------------------------------------------------------------------
// sequencer_tb.sv      Self-checking sequencer testbench with reset tests
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD     = 18.4366;   // ns, 54.24 MHz
    localparam int  LATENCY    = 3;         // edges from RSTN rise to slot 0
    localparam int  FAST_SLOTS = 24;        // FAST falls as frame 3 opens
    localparam int  SHOW       = 10;

    logic       CLK8 = 1'b0;
    logic       RSTN = 1'b0;
    logic [7:0] ROTA;
    logic [7:0] ROTB;
    logic       RDA;
    logic       RDB;
    logic       PREA;
    logic       PREB;
    logic       FAST;

    sequencer dut (
        .CLK8 (CLK8),
        .RSTN (RSTN),
        .ROTA (ROTA),
        .ROTB (ROTB),
        .RDA  (RDA),
        .RDB  (RDB),
        .PREA (PREA),
        .PREB (PREB),
        .FAST (FAST)
    );

    always #(PERIOD / 2.0) CLK8 = ~CLK8;

    // Reference model
    // Counts CLK8 edges since RSTN rose and looks the phases up in the frame
    // table, so it shares no counter structure with the design.
    int edges = 0;

    always @(posedge CLK8 or negedge RSTN) begin
        if (!RSTN)
            edges <= 0;
        else if (edges < 1_000_000)
            edges <= edges + 1;
    end

    function automatic logic [20:0] expected(input int count, input logic reset_low);
        logic [7:0] rot_a, rot_b;
        logic       rd_a, rd_b, pre_a, pre_b, fast;
        int         index, frame, slot;
        logic       other_rd, other_pre;

        // in reset, and until slot 0 opens, every switch is closed
        rot_a = '1;
        rot_b = '1;
        {rd_a, rd_b, pre_a, pre_b} = '1;
        fast  = 1'b1;

        if (!reset_low && count >= LATENCY) begin
            rot_a = '0;
            rot_b = '0;
            {rd_a, rd_b, pre_a, pre_b} = '0;
            index = count - LATENCY;
            frame = index / 8;
            slot  = index % 8;
            fast  = (index < FAST_SLOTS);

            case (slot)
                0:       {other_rd, other_pre} = 2'b00;
                1, 2, 3: {other_rd, other_pre} = 2'b10;
                4:       {other_rd, other_pre} = 2'b00;
                5, 6:    {other_rd, other_pre} = 2'b01;
                default: {other_rd, other_pre} = 2'b00;
            endcase

            if (frame % 2 == 0) begin
                rot_a[slot] = 1'b1;
                rd_b        = other_rd;
                pre_b       = other_pre;
            end else begin
                rot_b[slot] = 1'b1;
                rd_a        = other_rd;
                pre_a       = other_pre;
            end
        end

        return {rot_a, rot_b, rd_a, rd_b, pre_a, pre_b, fast};
    endfunction

    // Comparison
    int mismatches          = 0;
    int unknown_after_reset = 0;
    bit checking            = 1'b0;

    task automatic check(input string where);
        logic [20:0] actual, wanted;

        actual = {ROTA, ROTB, RDA, RDB, PREA, PREB, FAST};
        wanted = expected(edges, !RSTN);

        for (int bit_index = 0; bit_index < 21; bit_index++)
            if ($isunknown(actual[bit_index]))
                unknown_after_reset++;

        if (actual !== wanted) begin
            mismatches++;
            if (mismatches <= SHOW)
                $display("%t %s edge %0d: got %b, expected %b",
                         $realtime, where, edges, actual, wanted);
        end
    endtask

    // Checking from the first clock edge
    initial begin
        @(posedge CLK8);
        checking = 1'b1;
    end

    always @(negedge CLK8)
        if (checking)
            check("cycle");

    always @(negedge RSTN)
        if (checking) begin
            #1.0;
            check("reset");
        end

    // Reset sequence
    // The releases fall away from CLK8 edges, so the model's edge count is
    // exact. The second reset is a pulse shorter than one cycle, mid-frame.
    task automatic run_frames(input int frames);
        repeat (frames * 8) @(posedge CLK8);
    endtask

    initial begin
        RSTN = 1'b0;
        repeat (3) @(posedge CLK8);
        #5.1  RSTN = 1'b1;
        run_frames(90);

        #12.0 RSTN = 1'b0;
        repeat (4) @(posedge CLK8);
        #3.7  RSTN = 1'b1;
        run_frames(77);

        repeat (5) @(posedge CLK8);
        #6.3  RSTN = 1'b0;
        #7.0  RSTN = 1'b1;
        run_frames(85);

        @(negedge CLK8);
        #1.0;
        $display("mismatches = %0d", mismatches);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish(0);
    end

endmodule
