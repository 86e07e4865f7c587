"""Lane model: statistical and bit-by-bit eyes, optimum codes, the plant and the training reference."""
