# Benches of the elliptic ladder cells
