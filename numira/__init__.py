# Numira measurement package
