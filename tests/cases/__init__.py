# Unit test cases
