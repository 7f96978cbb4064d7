[[spec]
name = "gain_mid"
figure = 
