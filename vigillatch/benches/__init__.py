# Storage, write and strike benches
