# Lichen-RX Python package
