# ------------------------------------------------------------------------------
# chain.tcl  Critical-path replica chain description
# ------------------------------------------------------------------------------
namespace eval chain {
    variable depth 138

    # Gates repeat in this order from the launching flip-flop. Sense is that of
    # the path input to the output with the side inputs tied as listed.
    #   cell            input  output  sense     tied side inputs
    variable pattern {
        {sg13g2_nand2_1  A      Y       negative  {B high}}
        {sg13g2_nor2_1   A      Y       negative  {B low}}
        {sg13g2_xor2_1   A      X       positive  {B low}}
        {sg13g2_a21oi_1  A1     Y       negative  {A2 high B1 low}}
        {sg13g2_mux2_1   A0     X       positive  {A1 low S low}}
    }

    # Every gate output also drives one load gate input, whose output is left open
    #   cell            input  output
    variable load {sg13g2_inv_1 A Y}

    #   cell            clock  data  output  reset    held
    variable flop {sg13g2_dfrbp_1 CLK D Q RESET_B high}
}
