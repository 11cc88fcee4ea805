# Sizing of the elliptic ladder cells
