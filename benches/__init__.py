# Geobal benches
