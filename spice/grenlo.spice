* placeholder, rewritten below
