# Sibtel measurements
