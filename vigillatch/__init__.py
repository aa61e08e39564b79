# vigillatch
