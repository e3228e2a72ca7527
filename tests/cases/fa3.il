# A 3-bit $fa cell, as Yosys's maccmap and booth passes leave them, for tests/test_synth.py
module \fa3
  wire width 3 input 1 \a
  wire width 3 input 2 \b
  wire width 3 input 3 \c
  wire width 3 output 4 \x
  wire width 3 output 5 \y
  cell $fa \adder
    parameter \WIDTH 3
    connect \A \a
    connect \B \b
    connect \C \c
    connect \X \x
    connect \Y \y
  end
end
