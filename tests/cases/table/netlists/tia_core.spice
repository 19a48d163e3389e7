* cells
