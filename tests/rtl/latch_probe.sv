// Deliberate latch, to show that the synthesis check sees one.
module latch_probe (
    input  logic gate,
    input  logic data,
    output logic held
);

    always_latch
        if (gate)
            held = data;

endmodule
