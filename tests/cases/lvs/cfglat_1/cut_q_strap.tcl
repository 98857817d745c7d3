# Q's upper strap cut between the landing bar and the pfet contact: XP1's drain leaves Q.
box 0.455um 1.80um 0.625um 1.90um
erase locali
